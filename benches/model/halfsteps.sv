timeunit 1ns;
timeprecision 1ps;

module model_halfsteps;

    real        pixel [4];
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        out, hold, vrefl;
    real        t_up1, t_up2, t_down1, t_down2, t_stop;
    string      file;
    int         fd;

    column_model dut (.*);

    // the bus current of step.sp: 0, 10, 20, 10 and 0 uA
    initial begin
        if (!$value$plusargs("t_up1=%f", t_up1) || !$value$plusargs("t_up2=%f", t_up2)
            || !$value$plusargs("t_down1=%f", t_down1) || !$value$plusargs("t_down2=%f", t_down2)
            || !$value$plusargs("t_stop=%f", t_stop) || !$value$plusargs("out=%s", file))
            $fatal(1, "model_halfsteps: needs +t_up1, +t_up2, +t_down1, +t_down2, +t_stop (s) and +out=FILE");
        pixel[0] = 0.0;
        pixel[1] = 0.0;
        pixel[2] = 0.0;
        pixel[3] = 0.0;
        row_sel  = 4'b0001;
        dac_code = 3'd0;
        track    = 1'b1;
        #(t_up1 * 1e9) pixel[0] = 10e-6;
        #((t_up2 - t_up1) * 1e9) pixel[0] = 20e-6;
        #((t_down1 - t_up2) * 1e9) pixel[0] = 10e-6;
        #((t_down2 - t_down1) * 1e9) pixel[0] = 0.0;
    end

    // as ngspice's wrdata writes it
    initial begin
        #0.001;
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "model_halfsteps: cannot write %s", file);
        $fdisplay(fd, " time out hold");
        while ($realtime <= t_stop * 1e9) begin
            $fdisplay(fd, "%.6e %.9e %.9e", $realtime * 1e-9, out, hold);
            #0.1;
        end
        $fclose(fd);
        $finish;
    end

endmodule
