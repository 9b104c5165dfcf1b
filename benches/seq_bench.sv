timeunit 1ns; timeprecision 1ps;

module seq_bench;

    localparam real CLOCK = 10.0;
    localparam int PERIOD = 10;
    localparam int TRACK = 8;
    localparam real SETUP = 2.0;
    localparam real AFTER_EDGE = 0.1;
    localparam real RESET_SETTLE = 2.0;
    localparam real HOLD_SAMPLE = 0.5;
    localparam real TIME_LIMIT = 10000.0;

    typedef enum int {
        TRACK_STROBE,
        ROW_FOLLOWS,
        ROW_SETUP,
        ROW_AFTER_EDGE,
        ROW_TEST_HIGH,
        CODE_TEST_LOW,
        ENTRY_MID_PERIOD,
        ENTRY_AT_SETUP,
        ENTRY_FROM_RESET,
        CODE_STEP,
        CODE_WRAP,
        HOLD_RISES,
        RESET_CLEARS,
        KINDS
    } kind_t;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic [3:0] row_sel_in;
    logic [3:0] row_sel;
    logic [2:0] dac_code;
    logic       track;
    real        pixel [4];
    real        out;
    real        hold;
    real        vrefl;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .test(test),
        .row_sel_in(row_sel_in),
        .row_sel(row_sel),
        .dac_code(dac_code),
        .track(track)
    );

    column_model model (
        .pixel(pixel),
        .row_sel(row_sel),
        .dac_code(dac_code),
        .track(track),
        .out(out),
        .hold(hold),
        .vrefl(vrefl)
    );

    always #(CLOCK / 2) clk = ~clk;

    // check counts
    int made [KINDS];
    int failed [KINDS];
    int failures = 0;

    function automatic string kind_name(input kind_t kind);
        case (kind)
            TRACK_STROBE:     return "track high 8 clocks, low 2, each period";
            ROW_FOLLOWS:      return "row_sel follows row_sel_in, TEST low";
            ROW_SETUP:        return "row_sel_in changed 2 ns before S, taken on S";
            ROW_AFTER_EDGE:   return "row_sel_in changed just after S, waits";
            ROW_TEST_HIGH:    return "row_sel is 0, TEST high";
            CODE_TEST_LOW:    return "dac_code is 0, TEST low";
            ENTRY_MID_PERIOD: return "TEST raised mid-period, first period code 0";
            ENTRY_AT_SETUP:   return "TEST raised 2 ns before S, code 0";
            ENTRY_FROM_RESET: return "TEST high through reset, code 0";
            CODE_STEP:        return "code steps by one, TEST high";
            CODE_WRAP:        return "code wraps from 7 to 0";
            HOLD_RISES:       return "held output rises with the code";
            RESET_CLEARS:     return "outputs 0 in reset, with or without a clock";
            default:          return "unknown check";
        endcase
    endfunction

    function automatic void check(input kind_t kind, input bit pass, input string detail);
        made[kind]++;
        if (!pass) begin
            failed[kind]++;
            failures++;
            $display("FAIL at %0.3f ns: %s (%s)", $realtime, kind_name(kind), detail);
        end
    endfunction

    // unknown outputs, from reset on
    logic [7:0] outputs;
    logic [7:0] unknown = '0;
    bit watching = 1'b0;

    assign outputs = {track, dac_code, row_sel};

    function automatic void look_for_unknowns;
        for (int i = 0; i < 8; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
    endfunction

    always @(outputs)
        if (watching)
            look_for_unknowns();

    always @(negedge clk)
        if (watching)
            look_for_unknowns();

    // stimulus record
    real row_change = -1000.0;
    real test_change = -1000.0;

    task automatic set_rows(input logic [3:0] value);
        row_sel_in = value;
        row_change = $realtime;
    endtask

    task automatic set_test(input logic value);
        test = value;
        test_change = $realtime;
    endtask

    // reference: the bench's own period count from the reset release
    int         clock_index = -1;
    real        period_start;
    real        row_change_at_start;
    real        test_change_at_start;
    logic       test_sampled = 1'b0;
    logic       test_previous = 1'b0;
    logic [3:0] row_sampled;
    logic [3:0] row_expected;
    logic [2:0] code_expected = 3'd0;
    logic [2:0] code_previous;
    bit         first_after_reset = 1'b1;
    logic [PERIOD-1:0] track_seen;
    bit         row_ok;
    bit         code_ok;
    real        hold_end;
    real        hold_previous;
    bit         hold_previous_valid = 1'b0;
    bit         reset_ok;

    function automatic void start_period;
        clock_index = 0;
        period_start = $realtime;
        test_previous = test_sampled;
        code_previous = code_expected;
        test_sampled = test;
        row_sampled = row_sel_in;
        row_change_at_start = row_change;
        test_change_at_start = test_change;
        row_expected = test_sampled ? 4'd0 : row_sampled;
        code_expected = !test_sampled ? 3'd0 : test_previous ? code_previous + 3'd1 : 3'd0;
        track_seen = 'x;
        row_ok = 1'b1;
        code_ok = 1'b1;
        hold_end = 0.0 / 0.0;
    endfunction

    function automatic void finish_period;
        kind_t kind;
        string detail;

        detail = $sformatf("period from %0.1f ns", period_start);

        check(TRACK_STROBE, track_seen === {{(PERIOD - TRACK){1'b0}}, {TRACK{1'b1}}},
              $sformatf("%s, track by clock %b", detail, track_seen));

        if (test_sampled)
            kind = ROW_TEST_HIGH;
        else if (period_start - row_change_at_start <= SETUP + 1e-3)
            kind = ROW_SETUP;
        else if (row_change > period_start && row_change - period_start <= 1.0)
            kind = ROW_AFTER_EDGE;
        else
            kind = ROW_FOLLOWS;
        check(kind, row_ok, $sformatf("%s, expected row_sel %b", detail, row_expected));

        if (!test_sampled)
            kind = CODE_TEST_LOW;
        else if (!test_previous && first_after_reset)
            kind = ENTRY_FROM_RESET;
        else if (!test_previous && period_start - test_change_at_start <= SETUP + 1e-3)
            kind = ENTRY_AT_SETUP;
        else if (!test_previous)
            kind = ENTRY_MID_PERIOD;
        else if (code_previous == 3'd7)
            kind = CODE_WRAP;
        else
            kind = CODE_STEP;
        check(kind, code_ok, $sformatf("%s, expected dac_code %0d", detail, code_expected));

        if (test_sampled) begin
            $display("code %0d held %0.4f V", code_expected, hold_end);
            if (test_previous && code_expected != 3'd0 && hold_previous_valid)
                check(HOLD_RISES, hold_end > hold_previous,
                      $sformatf("%s, code %0d held %0.4f V after %0.4f V",
                                detail, code_expected, hold_end, hold_previous));
        end
        hold_previous = hold_end;
        hold_previous_valid = test_sampled;
        first_after_reset = 1'b0;
    endfunction

    always @(posedge clk)
        if (rst_n === 1'b1) begin
            if (clock_index == PERIOD - 1) begin
                finish_period();
                start_period();
            end else if (clock_index < 0) begin
                start_period();
            end else begin
                clock_index++;
            end
        end

    // samples in the middle of each clock
    always @(negedge clk)
        if (clock_index >= 0) begin
            track_seen[clock_index] = track;
            if (row_sel !== row_expected)
                row_ok = 1'b0;
            if (dac_code !== code_expected)
                code_ok = 1'b0;
        end

    // held output at the end of the hold
    always @(negedge clk)
        if (clock_index == PERIOD - 1) begin
            #(CLOCK / 2 - HOLD_SAMPLE);
            hold_end = hold;
        end

    // reset: the running period is dropped, outputs must clear without a clock
    always @(negedge rst_n) begin
        clock_index = -1;
        test_sampled = 1'b0;
        code_expected = 3'd0;
        hold_previous_valid = 1'b0;
        first_after_reset = 1'b1;
        reset_ok = 1'b1;
        #(RESET_SETTLE);
        watching = 1'b1;
        while (rst_n === 1'b0) begin
            if (outputs !== 8'd0)
                reset_ok = 1'b0;
            @(negedge clk or posedge rst_n);
        end
        check(RESET_CLEARS, reset_ok, $sformatf("reset released at %0.1f ns", $realtime));
    end

    // stimulus
    real start;

    function automatic real edge_of(input int period);
        return start + period * PERIOD * CLOCK;
    endfunction

    task automatic wait_until(input real time_ns);
        #(time_ns - $realtime);
    endtask

    initial begin
        pixel[0] = 5e-6;
        pixel[1] = 20e-6;
        pixel[2] = 10e-6;
        pixel[3] = 15e-6;
        test = 1'bx;
        row_sel_in = 4'bx;
        rst_n = 1'bx;

        // power-on reset, inputs unknown at first
        #1 rst_n = 1'b0;
        wait_until(20.0);
        set_test(1'b0);
        set_rows(4'b0001);

        // released 3 ns before the edge at 35 ns, which is the first S
        start = 35.0;
        wait_until(start - 3.0);
        rst_n = 1'b1;

        // row selects, TEST low
        wait_until(edge_of(0) + 50.0);
        set_rows(4'b0010);
        wait_until(edge_of(2) - SETUP);
        set_rows(4'b0100);
        wait_until(edge_of(3) + AFTER_EDGE);
        set_rows(4'b1000);
        wait_until(edge_of(5) - SETUP);
        set_rows(4'b1010);
        wait_until(edge_of(5) + AFTER_EDGE);
        set_rows(4'b0101);

        // TEST raised mid-period: codes 0 to 7, the wrap, then 1
        wait_until(edge_of(6) + 45.0);
        set_test(1'b1);
        wait_until(edge_of(6) + 60.0);
        set_rows(4'b1001);

        // TEST lowered mid-period, raised again 2 ns before S
        wait_until(edge_of(16) + 45.0);
        set_test(1'b0);
        wait_until(edge_of(18) - SETUP);
        set_test(1'b1);
        wait_until(edge_of(18) + AFTER_EDGE);
        set_rows(4'b0011);

        // asynchronous reset in mid-period, away from clock edges, with TEST high
        wait_until(edge_of(21) + 43.0);
        rst_n = 1'b0;
        wait_until(edge_of(21) + 67.0);
        rst_n = 1'b1;

        // first S after the release at 2205 ns: a full sweep and the wrap
        start = edge_of(21) + 70.0;
        wait_until(edge_of(9) + 1.0);

        report();
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $display("seq_bench: time limit reached, no figures");
        $finish;
    end

    task automatic report;
        for (int kind = 0; kind < KINDS; kind++) begin
            $display("check: %-48s made %3d, failed %0d",
                     kind_name(kind_t'(kind)), made[kind], failed[kind]);
            if (made[kind] == 0) begin
                failures++;
                $display("FAIL: %s was never made", kind_name(kind_t'(kind)));
            end
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown));
    endtask

endmodule
