timeunit 1ns;
timeprecision 1ps;

module model_step;

    real        pixel [4];
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        out, hold, vrefl;
    int         fd;

    column_model dut (.*);

    // dac code 2, then rows 1 and 3 at 4 uA each, then the test dac at 7 with row 1 left on
    initial begin
        pixel[0] = 1e-6;
        pixel[1] = 4e-6;
        pixel[2] = 2e-6;
        pixel[3] = 4e-6;
        row_sel  = 4'b0000;
        dac_code = 3'd2;
        track    = 1'b1;
        fd = $fopen("model_step.dat", "w");
        $fdisplay(fd, " time out hold vrefl");
        fork
            begin
                #200 row_sel = 4'b1010;
                dac_code = 3'd0;
                #200 row_sel = 4'b0010;
                dac_code = 3'd7;
                #200 track = 1'b0;
                row_sel = 4'b0000;
                dac_code = 3'd0;
                #200;
                $fclose(fd);
                $finish;
            end
            forever begin
                $fdisplay(fd, "%.6e %.9e %.9e %.9e", $realtime * 1e-9, out, hold, vrefl);
                #0.05;
            end
        join
    end

endmodule
