// ==========================================================================
// logic_tb.sv
// Self-checking bench of the offset search
// ==========================================================================

`timescale 1ns / 1ps

module logic_tb;

    // ----------------------------------------------------------------------
    // Timing and model values
    // ----------------------------------------------------------------------

    localparam real PERIOD  = 20.0;    // 50 MHz CALCLK, ns
    localparam real SETTLE  = 12.0;    // DAC, bba and comparator filter, ns
    localparam real DECIDE  = 1.0;     // comparator delay after the strobe, ns
    localparam real LSB     = 1.57;    // trim step at the bba output at tt, mV
    localparam int  TIMEOUT = 400;     // cycles, 8 us

    // The first trial follows two synchroniser edges and one settling edge,
    // and the eighth decision closes the search.
    localparam int FIRST_DECISION = 4;
    localparam int DONE_EDGE      = 18;

    localparam logic [7:0] MID = 8'd128;

    // ----------------------------------------------------------------------
    // Design under test
    // ----------------------------------------------------------------------

    logic        clk    = 1'b0;
    logic        rstn   = 1'b1;
    logic        comp_i = 1'b0;
    logic        comp_q = 1'b0;
    logic [16:0] out_vec;

    cal_sar dut (.in_vec({comp_q, comp_i, rstn, clk}), .out_vec(out_vec));

    wire       done   = out_vec[16];
    wire [7:0] code_q = {~out_vec[15], out_vec[14:8]};
    wire [7:0] code_i = {~out_vec[7], out_vec[6:0]};

    always #(PERIOD / 2) clk = !clk;

    // ----------------------------------------------------------------------
    // DAC and comparator models
    // ----------------------------------------------------------------------

    // channel 0 is I and 1 is Q, bit b of channel c weighs weight[8 c + b] LSB
    real offset            [0:1];
    real comparator_offset [0:1];
    real weight            [0:15];

    function automatic real residual(input int channel, input logic [7:0] code);
        real sum;
        sum = 0.0;
        for (int b = 0; b < 8; b++)
            if (code[b] === 1'b1) sum = sum + weight[channel * 8 + b];
        return offset[channel] + LSB * (sum - 128.0);
    endfunction

    function automatic real seen(input int channel, input int code);
        return residual(channel, code[7:0]) + comparator_offset[channel];
    endfunction

    // The DAC output reaches the comparator only after SETTLE, longer than
    // half a period, so a decision taken on the first strobe after a trial
    // would act on the previous code.
    logic [7:0] settled_i, settled_q;

    always @(code_i) settled_i <= #(SETTLE) code_i;
    always @(code_q) settled_q <= #(SETTLE) code_q;

    // comparator high when its input, offset included, is above zero
    always @(negedge clk) begin
        comp_i <= #(DECIDE) (residual(0, settled_i) + comparator_offset[0] > 0.0);
        comp_q <= #(DECIDE) (residual(1, settled_q) + comparator_offset[1] > 0.0);
    end

    // ----------------------------------------------------------------------
    // Expected codes
    // ----------------------------------------------------------------------

    function automatic bit monotone(input int channel);
        for (int code = 0; code < 255; code++)
            if (seen(channel, code + 1) <= seen(channel, code)) return 1'b0;
        return 1'b1;
    endfunction

    // exhaustive: the last code whose input the comparator calls low
    function automatic int crossing_code(input int channel);
        int found;
        found = 0;
        for (int code = 0; code < 256; code++)
            if (seen(channel, code) <= 0.0) found = code;
        return found;
    endfunction

    // bit by bit, as a binary search must go on a DAC that folds back
    function automatic int binary_code(input int channel);
        int code;
        code = 0;
        for (int b = 7; b >= 0; b--)
            if (seen(channel, code | (1 << b)) <= 0.0) code = code | (1 << b);
        return code;
    endfunction

    // code with the smallest residual, reported beside the found code
    function automatic int nearest_code(input int channel);
        int best;
        best = 0;
        for (int code = 1; code < 256; code++)
            if ((seen(channel, code) < 0.0 ? -seen(channel, code) : seen(channel, code)) <
                (seen(channel, best) < 0.0 ? -seen(channel, best) : seen(channel, best)))
                best = code;
        return best;
    endfunction

    function automatic int expected_code(input int channel);
        if (!monotone(channel)) return binary_code(channel);
        if (binary_code(channel) != crossing_code(channel))
            $fatal(1, "bench model: binary and exhaustive codes differ on a monotone DAC");
        return crossing_code(channel);
    endfunction

    // ----------------------------------------------------------------------
    // Figures and checks
    // ----------------------------------------------------------------------

    int  failures        = 0;
    int  unknown_outputs = 0;
    real cal_time        = 0.0;
    bit  watching        = 1'b0;

    task automatic fail(input string text);
        failures++;
        $display("FAIL  %.1f ns  %s", $realtime, text);
    endtask

    task automatic count_unknown(input string where);
        for (int b = 0; b < 17; b++)
            if (out_vec[b] !== 1'b0 && out_vec[b] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= 10)
                    $display("UNKNOWN  %.1f ns  out_vec[%0d] is %b, %s", $realtime, b, out_vec[b], where);
            end
    endtask

    // every clock edge from the first reset on
    always @(clk) if (watching) count_unknown("clock edge");

    task automatic expect_reset_state(input string where);
        count_unknown(where);
        if (done !== 1'b0 || code_i !== MID || code_q !== MID)
            fail($sformatf("%s: done %b, codes %0d %0d instead of the reset state", where, done, code_i, code_q));
    endtask

    task automatic set_ideal(input int channel);
        for (int b = 0; b < 8; b++) weight[channel * 8 + b] = 2.0 ** b;
    endtask

    // relative errors of bits 7 down to 0
    task automatic set_errors(input int channel,
                              input real e7, input real e6, input real e5, input real e4,
                              input real e3, input real e2, input real e1, input real e0);
        real errors [0:7];
        errors = '{e0, e1, e2, e3, e4, e5, e6, e7};
        for (int b = 0; b < 8; b++) weight[channel * 8 + b] = (2.0 ** b) * (1.0 + errors[b]);
    endtask

    task automatic set_case(input real offset_i, input real offset_q, input real comparator_i, input real comparator_q);
        offset[0]            = offset_i;
        offset[1]            = offset_q;
        comparator_offset[0] = comparator_i;
        comparator_offset[1] = comparator_q;
    endtask

    // ----------------------------------------------------------------------
    // One search, RSTN released at a phase after a rising edge
    // ----------------------------------------------------------------------

    task automatic search(input string name, input real phase, input bit report);
        int  expected_i, expected_q, edges, first_change;
        real released, finished;
        logic [7:0] final_i, final_q;

        expected_i = expected_code(0);
        expected_q = expected_code(1);

        // reset asserted between edges, checked before any edge
        @(posedge clk);
        #(7.3);
        rstn = 1'b0;
        #(0.5);
        expect_reset_state({name, ", reset asserted"});
        repeat (3) @(posedge clk);
        #(0.5);
        expect_reset_state({name, ", reset held"});

        @(posedge clk);
        #(phase);
        rstn     = 1'b1;
        released = $realtime;

        edges        = 0;
        first_change = 0;
        finished     = -1.0;
        while (finished < 0.0 && edges < TIMEOUT) begin
            @(posedge clk);
            edges++;
            #(0.1);
            if (first_change == 0 && (code_i !== MID || code_q !== MID)) first_change = edges;
            if (done === 1'b1) finished = $realtime - 0.1;
        end

        if (finished < 0.0) begin
            fail($sformatf("%s, phase %.1f ns: no CALDONE within %0d cycles", name, phase, TIMEOUT));
            cal_time = TIMEOUT * PERIOD / 1000.0;
            return;
        end
        if ((finished - released) / 1000.0 > cal_time) cal_time = (finished - released) / 1000.0;

        if (first_change != FIRST_DECISION)
            fail($sformatf("%s, phase %.1f ns: first decision at edge %0d after release, not %0d",
                           name, phase, first_change, FIRST_DECISION));
        if (edges != DONE_EDGE)
            fail($sformatf("%s, phase %.1f ns: CALDONE at edge %0d after release, not %0d",
                           name, phase, edges, DONE_EDGE));

        // codes and CALDONE hold
        final_i = code_i;
        final_q = code_q;
        repeat (8) @(posedge clk);
        #(0.1);
        count_unknown({name, ", holding"});
        if (done !== 1'b1 || code_i !== final_i || code_q !== final_q)
            fail($sformatf("%s, phase %.1f ns: codes or CALDONE moved after the search", name, phase));

        if (final_i !== expected_i[7:0])
            fail($sformatf("%s, phase %.1f ns: I code %0d, expected %0d", name, phase, final_i, expected_i));
        if (final_q !== expected_q[7:0])
            fail($sformatf("%s, phase %.1f ns: Q code %0d, expected %0d", name, phase, final_q, expected_q));

        // the trim rests where the comparator input crosses zero
        if ((final_i != 0 && seen(0, final_i) > 0.0) || (final_i != 255 && seen(0, final_i + 1) <= 0.0))
            fail($sformatf("%s, phase %.1f ns: I code %0d is not at a crossing", name, phase, final_i));
        if ((final_q != 0 && seen(1, final_q) > 0.0) || (final_q != 255 && seen(1, final_q + 1) <= 0.0))
            fail($sformatf("%s, phase %.1f ns: Q code %0d is not at a crossing", name, phase, final_q));

        if (report)
            $display("%-34s I %3d (expected %3d, nearest %3d, %7.2f mV)  Q %3d (expected %3d, nearest %3d, %7.2f mV)  %.3f us",
                     name, final_i, expected_i, nearest_code(0), residual(0, final_i),
                     final_q, expected_q, nearest_code(1), residual(1, final_q), (finished - released) / 1000.0);
    endtask

    // the same case at every release phase
    task automatic sweep(input string name);
        real phases [0:5];
        phases = '{0.4, 4.7, 9.9, 10.6, 15.3, 19.8};
        for (int p = 0; p < 6; p++) search(name, phases[p], p == 0);
    endtask

    // ----------------------------------------------------------------------
    // Cases
    // ----------------------------------------------------------------------

    initial begin
        set_ideal(0);
        set_ideal(1);
        set_case(0.0, 0.0, 0.0, 0.0);

        // power-up: outputs known as soon as RSTN falls, before any edge
        #(1.0);
        rstn     = 1'b0;
        watching = 1'b1;
        #(0.5);
        expect_reset_state("power-up reset");

        $display("%-34s I and Q: found code (expected, nearest the comparator's zero, residual), CALDONE after RSTN",
                 "case, RSTN 0.4 ns after an edge");

        set_case(37.3, -52.1, 0.0, 0.0);
        sweep("offsets of both signs");

        set_case(-171.4, 143.9, 0.0, 0.0);
        sweep("large offsets");

        set_case(0.4, -0.9, 0.0, 0.0);
        sweep("offsets near zero");

        set_case(250.0, -250.0, 0.0, 0.0);
        if (expected_code(0) != 0 || expected_code(1) != 255)
            $fatal(1, "bench model: out-of-range case does not reach the ends");
        sweep("out of range, I high, Q low");

        set_case(-205.0, 203.0, 0.0, 0.0);
        if (expected_code(0) != 255 || expected_code(1) != 0)
            $fatal(1, "bench model: out-of-range case does not reach the ends");
        sweep("out of range, I low, Q high");

        set_case(61.0, -12.5, 3.3, -2.8);
        sweep("comparator offsets");

        set_errors(0, 0.003, -0.004, 0.006, -0.010, 0.012, -0.015, 0.020, -0.025);
        set_errors(1, -0.003, 0.005, -0.008, 0.010, -0.012, 0.018, -0.020, 0.030);
        if (!monotone(0) || !monotone(1))
            $fatal(1, "bench model: uneven case meant to be monotone is not");
        set_case(-88.8, 117.2, 0.0, 0.0);
        sweep("uneven steps");

        set_case(-3.1, 2.2, -1.9, 2.4);
        sweep("uneven steps, comparator offsets");

        // bits 7 and 6 short, so the DAC folds back at 64, 128 and 192
        set_errors(0, -0.025, -0.030, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
        set_errors(1, -0.025, -0.030, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0);
        if (monotone(0) || monotone(1))
            $fatal(1, "bench model: folding case is monotone");
        set_case(3.0, -97.0, 0.0, 0.0);
        sweep("folding DAC at the major carries");

        set_ideal(0);
        set_ideal(1);
        set_case(250.0, -250.0, 0.0, 0.0);
        search("reset after a finished search", 12.1, 1'b1);

        // reset asserted in the middle of a search
        set_case(37.3, -52.1, 0.0, 0.0);
        @(posedge clk);
        #(3.3);
        rstn = 1'b1;
        repeat (9) @(posedge clk);
        #(11.7);
        rstn = 1'b0;
        #(0.5);
        expect_reset_state("reset during a search");
        search("search after an interrupted one", 6.6, 1'b1);

        #(PERIOD);
        count_unknown("end");

        $display("failures = %0d", failures);
        $display("cal_time_us = %.4f", cal_time);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
