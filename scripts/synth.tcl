set top sequencer
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp
# power-gating and probe cells stay out of the logic
set dont_use {-dont_use *lpflow* -dont_use *probe*}

file mkdir build
yosys read_liberty -lib $liberty
yosys read_slang rtl/$top.sv
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt_clean
yosys abc -liberty $liberty {*}$dont_use
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
# buffers replace port-to-port aliases
yosys insbuf -buf sky130_fd_sc_hd__buf_2 A X
yosys check -assert
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec build/$top.v

# the json view is read back from the verilog, so both views share their net and instance names
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_verilog build/$top.v
yosys hierarchy -top $top
yosys select $top
yosys write_json -selected build/$top.json
