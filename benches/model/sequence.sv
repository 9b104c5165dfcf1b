timeunit 1ns;
timeprecision 1ps;

module model_sequence;

    real        pixel [4];
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        out, hold, vrefl;
    int         seed, periods, fd, row;
    string      file;

    column_model dut (.*);

    // a random row and a random current each 100 ns period, 80 ns track, read in the hold
    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("periods=%d", periods)
            || !$value$plusargs("out=%s", file))
            $fatal(1, "model_sequence: needs +seed=N, +periods=N and +out=FILE");
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "model_sequence: cannot write %s", file);
        $fdisplay(fd, " period row bus held");
        pixel = '{0.0, 0.0, 0.0, 0.0};
        dac_code = 3'd0;
        row_sel = 4'b0001;
        track = 1'b1;
        #1000;
        for (int period = 0; period < periods; period++) begin
            row = {$random(seed)} % 4;
            pixel[row] = ({$random(seed)} % 20001) * 1e-9;
            row_sel = 4'b0001 << row;
            track = 1'b1;
            #80 track = 1'b0;
            #10 $fdisplay(fd, "%0d %0d %.9e %.9e", period, row, pixel[row], hold - vrefl);
            #10;
        end
        $fclose(fd);
        $finish;
    end

endmodule
