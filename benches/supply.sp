coolcolumn supply: supply current in readout, sequencer running, pixel dark, test dac off
.include benches/supply_column.spice

xsequencer clk rst_n 0 vtester 0 0 0 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer
.end
