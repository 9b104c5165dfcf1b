timeunit 1ns;
timeprecision 1ps;

module model_transfer;

    real        pixel [4];
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        out, hold, vrefl;
    real        step, settled;
    int         points, fd;
    string      file;

    column_model dut (.*);

    // each current twice: settled for 1 us, and read at 10 MHz after a dark period
    initial begin
        if (!$value$plusargs("step=%f", step) || !$value$plusargs("points=%d", points)
            || !$value$plusargs("out=%s", file))
            $fatal(1, "model_transfer: needs +step=A, +points=N and +out=FILE");
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "model_transfer: cannot write %s", file);
        $fdisplay(fd, " bus settled held");
        pixel = '{0.0, 0.0, 0.0, 0.0};
        dac_code = 3'd0;
        for (int point = 0; point < points; point++) begin
            pixel[1] = point * step;
            row_sel = 4'b0010;
            track = 1'b1;
            #1000 settled = out - vrefl;

            // dark period, then the pixel: 80 ns track, then hold
            row_sel = 4'b0001;
            #80 track = 1'b0;
            #20 row_sel = 4'b0010;
            track = 1'b1;
            #80 track = 1'b0;
            #10 $fdisplay(fd, "%.9e %.9e %.9e", pixel[1], settled, hold - vrefl);
            #10;
        end
        $fclose(fd);
        $finish;
    end

endmodule
