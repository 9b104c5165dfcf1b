timeunit 1ns;
timeprecision 1ps;

module model_steps;

    real        pixel [4];
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        out, hold, vrefl;
    real        t_rise, t_fall, t_stop;
    string      file;
    int         fd;

    column_model dut (.*);

    // row 0 dark, then row 1 at 20 uA, then row 0
    initial begin
        if (!$value$plusargs("t_rise=%f", t_rise) || !$value$plusargs("t_fall=%f", t_fall)
            || !$value$plusargs("t_stop=%f", t_stop) || !$value$plusargs("out=%s", file))
            $fatal(1, "model_steps: needs +t_rise, +t_fall, +t_stop (s) and +out=FILE");
        pixel[0] = 0.0;
        pixel[1] = 20e-6;
        pixel[2] = 10e-6;
        pixel[3] = 20e-6;
        row_sel  = 4'b0001;
        dac_code = 3'd0;
        track    = 1'b1;
        #(t_rise * 1e9) row_sel = 4'b0010;
        #((t_fall - t_rise) * 1e9) row_sel = 4'b0001;
    end

    // as ngspice's wrdata writes it
    initial begin
        #0.001;
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "model_steps: cannot write %s", file);
        $fdisplay(fd, " time out hold");
        while ($realtime <= t_stop * 1e9) begin
            $fdisplay(fd, "%.6e %.9e %.9e", $realtime * 1e-9, out, hold);
            #0.1;
        end
        $fclose(fd);
        $finish;
    end

endmodule
