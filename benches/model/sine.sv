timeunit 1ns;
timeprecision 1ps;

module model_sine;

    real        pixel [4];
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        out, hold, vrefl;
    real        frequency, t_stop;
    string      file;
    int         fd;

    column_model dut (.*);

    // 10 uA plus 9 uA sine on row 1, as the thd bench sinks it, tracking
    initial begin
        if (!$value$plusargs("frequency=%f", frequency) || !$value$plusargs("t_stop=%f", t_stop)
            || !$value$plusargs("out=%s", file))
            $fatal(1, "model_sine: needs +frequency=HZ, +t_stop=S and +out=FILE");
        pixel = '{0.0, 0.0, 0.0, 0.0};
        row_sel = 4'b0010;
        dac_code = 3'd0;
        track = 1'b1;
        forever begin
            pixel[1] = 10e-6 + 9e-6 * $sin(2.0 * 3.141592653589793 * frequency * $realtime * 1e-9);
            #0.02;
        end
    end

    // as ngspice's wrdata writes it
    initial begin
        #0.001;
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "model_sine: cannot write %s", file);
        $fdisplay(fd, " time out");
        while ($realtime <= t_stop * 1e9) begin
            $fdisplay(fd, "%.6e %.9e", $realtime * 1e-9, out);
            #1;
        end
        $fclose(fd);
        $finish;
    end

endmodule
