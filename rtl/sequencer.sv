module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [3:0] row_sel_in,
    output logic [3:0] row_sel,
    output logic [2:0] dac_code,
    output logic       track
);

    // the period's ten clocks in a cyclic gray code, one bit toggling a clock:
    // 0000 0001 0011 0010 0110 0111 0101 0100 1100 1000;
    // the top bit is low for the eight track clocks, so track is its inverse
    localparam logic [3:0] LAST = 4'b1000;

    // the code after each; an unused code goes to the last, so a period starts next
    function automatic logic [3:0] phase_after(input logic [3:0] code);
        case (code)
            4'b0000: return 4'b0001;
            4'b0001: return 4'b0011;
            4'b0011: return 4'b0010;
            4'b0010: return 4'b0110;
            4'b0110: return 4'b0111;
            4'b0111: return 4'b0101;
            4'b0101: return 4'b0100;
            4'b0100: return 4'b1100;
            4'b1100: return LAST;
            LAST:    return 4'b0000;
            default: return LAST;
        endcase
    endfunction

    logic [2:0] phase_low;
    logic [3:0] phase;
    logic [3:0] phase_next;
    logic       test_sampled;
    logic       start;
    logic       clk_start;

    assign phase = {~track, phase_low};
    assign phase_next = phase_after(phase);

    // reset holds the last code, so the first edge after release starts a period
    assign start = phase == LAST;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_low <= LAST[2:0];
            track     <= ~LAST[3];
        end else begin
            phase_low <= phase_next[2:0];
            track     <= ~phase_next[3];
        end
    end

    // the period registers see the period start edge alone, through the kit's clock gate
    sky130_fd_sc_hd__dlclkp_1 start_gate (.CLK(clk), .GATE(start), .GCLK(clk_start));

    // inputs sampled on the period start edge only
    always_ff @(posedge clk_start or negedge rst_n) begin
        if (!rst_n) begin
            test_sampled <= 1'b0;
            row_sel      <= 4'd0;
            dac_code     <= 3'd0;
        end else begin
            test_sampled <= test;
            row_sel      <= test ? 4'd0 : row_sel_in;
            // first test period gets code 0, then wraps after 7
            dac_code     <= test && test_sampled ? dac_code + 3'd1 : 3'd0;
        end
    end

endmodule
