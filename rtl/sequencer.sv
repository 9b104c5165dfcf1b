module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] row_sel_in,
    output logic [3:0] row_sel,
    output logic [2:0] dac_code,
    output logic       track
);

    localparam int unsigned PERIOD = 10;
    localparam int unsigned TRACK = 8;

    // clock index in the period, 0 .. PERIOD-1
    logic [3:0] phase;
    logic       test_sampled;
    logic       start;

    // reset holds the last index, so the first edge after release starts a period
    assign start = phase == 4'(PERIOD - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 4'(PERIOD - 1);
            track <= 1'b0;
        end else begin
            phase <= start ? 4'd0 : phase + 4'd1;
            track <= start || phase < 4'(TRACK - 1);
        end
    end

    // inputs sampled on the period start edge only
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sampled <= 1'b0;
            row_sel      <= 4'd0;
            dac_code     <= 3'd0;
        end else if (start) begin
            test_sampled <= test;
            row_sel      <= test ? 4'd0 : row_sel_in;
            // first test period gets code 0, then wraps after 7
            dac_code     <= test && test_sampled ? dac_code + 3'd1 : 3'd0;
        end
    end

endmodule
