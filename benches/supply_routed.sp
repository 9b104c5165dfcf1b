coolcolumn supply_routed: supply current in readout with the sequencer as its routed block, pixel dark, test dac off
.include benches/supply_column.spice

xsequencer clk rst_n 0 vtester 0 0 0 row0 row1 row2 row3 code0 code1 code2 track vddd 0 sequencer_routed
.end
