// ---------------------------------------------------------------------------
// seq_tb.sv : self-checking testbench of the test sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_tb;

    // ---- settings ---------------------------------------------------------
    localparam int PERIOD        = 100;
    localparam int HIGH_TIME     = 45;
    localparam int DRIVE_AT      = 60;
    localparam int CHECK_AT      = 90;
    localparam int SEED          = 5917;
    localparam int REPORT_LIMIT  = 20;

    localparam int RESET_LENGTH  = 32;
    localparam int SETTLE_LENGTH = 2;
    localparam int INJECT_AT     = RESET_LENGTH + SETTLE_LENGTH + 1;
    localparam int RING_FROM     = INJECT_AT + 1;

    // Random TEST pulses and the run length scale with the sequence, so the
    // coverage of each state does not shrink as the reset grows.
    localparam int LONGEST_TEST  = RING_FROM + 18;
    localparam int RANDOM_CYCLES = 500 * RING_FROM;

    // ---- design under test ------------------------------------------------
    // Every input starts unknown, like every flop of the design.
    logic p1 = 1'b0;
    logic rst_n, test, sel;
    logic in_en, inject, rst_int, bus_en, bus_sel, ring;

    seq dut (
        .p1     (p1),
        .rst_n  (rst_n),
        .test   (test),
        .sel    (sel),
        .in_en  (in_en),
        .inject (inject),
        .rst_int(rst_int),
        .bus_en (bus_en),
        .bus_sel(bus_sel),
        .ring   (ring)
    );

    typedef struct packed {
        logic in_en;
        logic inject;
        logic rst_int;
        logic bus_en;
        logic bus_sel;
        logic ring;
    } outputs_t;

    string names [6] = '{"ring", "bus_sel", "bus_en", "rst_int", "inject", "in_en"};

    // ---- copies at other reset lengths ------------------------------------
    // 33 is the first count that needs a sixth counter bit.
    reset_count #(.LENGTH(24)) count_24 (.p1(p1), .rst_n(rst_n), .test(test), .sel(sel));
    reset_count #(.LENGTH(32)) count_32 (.p1(p1), .rst_n(rst_n), .test(test), .sel(sel));
    reset_count #(.LENGTH(33)) count_33 (.p1(p1), .rst_n(rst_n), .test(test), .sel(sel));

    // ---- reference model --------------------------------------------------
    // The model counts p1 edges since the synchronised TEST was first seen
    // high and decodes the outputs from that count (0 is normal operation).
    logic       model_valid = 1'b0;
    logic [1:0] test_seen;
    logic [1:0] sel_seen;
    int         elapsed;

    // ---- results and coverage ---------------------------------------------
    int  failures       = 0;
    int  reset_unknowns = 0;
    bit  reset_armed    = 1'b0;
    int  cycle_count    = 0;
    int  inject_pulses  = 0;
    int  aborts_reset   = 0;
    int  aborts_settle  = 0;
    int  resets_midway  = 0;
    int  sel_changes    = 0;
    int  unknown_resets = 0;

    task automatic model_clear();
        if (model_valid && elapsed != 0) resets_midway++;
        model_valid = 1'b1;
        test_seen   = 2'b00;
        sel_seen    = 2'b00;
        elapsed     = 0;
    endtask

    task automatic model_edge();
        if (rst_n === 1'b0) begin
            model_clear();
            reset_armed = 1'b1;
        end else if (model_valid) begin
            if (!test_seen[1]) begin
                if (elapsed >= 1 && elapsed <= RESET_LENGTH) aborts_reset++;
                if (elapsed > RESET_LENGTH && elapsed < INJECT_AT) aborts_settle++;
                elapsed = 0;
            end else if (elapsed < RING_FROM) begin
                elapsed++;
            end
            test_seen = {test_seen[0], test};
            sel_seen  = {sel_seen[0], sel};
        end
    endtask

    function automatic outputs_t model_outputs();
        outputs_t expected;
        expected.in_en   = (elapsed == 0);
        expected.rst_int = (elapsed >= 1 && elapsed <= RESET_LENGTH);
        expected.inject  = (elapsed == INJECT_AT);
        expected.ring    = (elapsed >= RING_FROM);
        expected.bus_en  = (elapsed != 0);
        expected.bus_sel = expected.bus_en && sel_seen[1];
        return expected;
    endfunction

    // ---- checks -----------------------------------------------------------
    function automatic outputs_t observed();
        return '{in_en, inject, rst_int, bus_en, bus_sel, ring};
    endfunction

    task automatic report(input string message);
        failures++;
        if (failures <= REPORT_LIMIT) $display("FAIL at %0d ns: %s", $time, message);
    endtask

    task automatic check();
        outputs_t actual   = observed();
        outputs_t expected = model_outputs();

        if (reset_armed) begin
            for (int i = 0; i < 6; i++) begin
                if ($isunknown(actual[i])) begin
                    reset_unknowns++;
                    if (reset_unknowns <= REPORT_LIMIT)
                        $display("UNKNOWN at %0d ns: %s = %b", $time, names[i], actual[i]);
                end
            end
        end

        if (model_valid) begin
            for (int i = 0; i < 6; i++) begin
                if (actual[i] !== expected[i])
                    report($sformatf("%s = %b, model %b (elapsed %0d)",
                                     names[i], actual[i], expected[i], elapsed));
            end
            if (expected.inject) inject_pulses++;
        end
    endtask

    // ---- one p1 period ----------------------------------------------------
    // Inputs and rst_n change after p1 falls, so an assertion of rst_n
    // between edges is seen by the check before the next rising edge.
    task automatic cycle(input logic test_next, input logic sel_next, input logic rst_n_next);
        p1 = 1'b1;
        model_edge();
        #(HIGH_TIME) p1 = 1'b0;

        #(DRIVE_AT - HIGH_TIME);
        if (model_valid && elapsed >= RING_FROM && sel_next !== sel) sel_changes++;
        test  = test_next;
        sel   = sel_next;
        rst_n = rst_n_next;
        if (rst_n_next === 1'b0) model_clear();

        #(CHECK_AT - DRIVE_AT) check();
        #(PERIOD - CHECK_AT);
        cycle_count++;
    endtask

    // ---- directed timelines -----------------------------------------------
    // One character per cycle. Inputs are 0, 1 or x. States: N normal,
    // R reset, S settle, I inject, G ring.
    function automatic string times(input string text, input int count);
        string result = "";
        for (int i = 0; i < count; i++) result = $sformatf("%s%s", result, text);
        return result;
    endfunction

    function automatic string sequence_states(input int ring_cycles);
        return {times("R", RESET_LENGTH), times("S", SETTLE_LENGTH), "I", times("G", ring_cycles)};
    endfunction

    function automatic logic level(input byte character);
        case (character)
            "0":     return 1'b0;
            "1":     return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    function automatic byte state_letter();
        case ({in_en, rst_int, inject, ring, bus_en})
            5'b10000: return "N";
            5'b01001: return "R";
            5'b00001: return "S";
            5'b00101: return "I";
            5'b00011: return "G";
            default:  return "?";
        endcase
    endfunction

    task automatic timeline(input string name, input string tests, input string sels,
                            input string resets, input string states, input string selects);
        string seen = "";
        string bus  = "";

        if (tests.len() != sels.len() || tests.len() != resets.len() ||
            tests.len() != states.len() || tests.len() != selects.len()) begin
            report($sformatf("timeline %s: strings of unequal length", name));
            return;
        end

        for (int i = 0; i < tests.len(); i++) begin
            cycle(level(tests[i]), level(sels[i]), level(resets[i]));
            // Icarus crashes on string concatenation in a task, so $sformatf appends
            seen = $sformatf("%s%c", seen, state_letter());
            bus  = $sformatf("%s%b", bus, bus_sel);
        end

        if (seen != states) report($sformatf("timeline %s: states %s, expected %s", name, seen, states));
        if (bus != selects) report($sformatf("timeline %s: bus_sel %s, expected %s", name, bus, selects));
    endtask

    // ---- random stimulus --------------------------------------------------
    int seed = SEED;

    function automatic int pick(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    task automatic random_run();
        logic test_level  = 1'b0;
        logic sel_level   = 1'b0;
        int   hold        = pick(1, 8);
        int   reset_left  = 0;
        bit   unknown_in  = 1'b0;

        for (int n = 0; n < RANDOM_CYCLES; n++) begin
            if (--hold <= 0) begin
                test_level = !test_level;
                hold = test_level ? pick(1, LONGEST_TEST) : pick(1, 8);
            end
            if (pick(1, 6) == 1) sel_level = !sel_level;

            if (reset_left > 0) begin
                reset_left--;
            end else if (pick(1, 250) == 1) begin
                reset_left = pick(1, 3);
                unknown_in = pick(0, 1);
                if (unknown_in) unknown_resets++;
            end

            if (reset_left > 0 && unknown_in) cycle(1'bx, 1'bx, 1'b0);
            else if (reset_left > 0)          cycle(test_level, sel_level, 1'b0);
            else                              cycle(test_level, sel_level, 1'b1);
        end
    endtask

    task automatic require(input string what, input int count, input int least);
        if (count < least) report($sformatf("coverage: %0d %s, at least %0d needed", count, what, least));
    endtask

    task automatic check_length(input int length, input int completed, input int wrong);
        failures += wrong;
        require($sformatf("completed resets of the %0d-cycle copy", length), completed, 20);
    endtask

    // ---- sequence of cases ------------------------------------------------
    initial begin
        // rst_n falls before the first p1 edge, so no edge can move a flop
        // out of its unknown state ahead of the reset.
        #(PERIOD / 8) rst_n = 1'b0;
        #(PERIOD / 8);

        // reset with TEST and sel unknown
        repeat (3) cycle(1'bx, 1'bx, 1'b0);
        unknown_resets++;
        cycle(1'b0, 1'b0, 1'b0);
        repeat (3) cycle(1'b0, 1'b0, 1'b1);

        // whole sequence, then TEST falls
        timeline("full, sel high",
                 {"0", times("1", INJECT_AT + 9), "00000"},
                 times("1", INJECT_AT + 15),
                 times("1", INJECT_AT + 15),
                 {"NNNN", sequence_states(9), "NN"},
                 {"0000", times("1", INJECT_AT + 9), "00"});
        timeline("full, sel low",
                 {"0", times("1", INJECT_AT + 9), "00000"},
                 times("0", INJECT_AT + 15),
                 times("1", INJECT_AT + 15),
                 {"NNNN", sequence_states(9), "NN"},
                 times("0", INJECT_AT + 15));

        // sel changed mid-sequence
        timeline("sel midway",
                 {"0", times("1", INJECT_AT + 9), "00000"},
                 {times("0", RESET_LENGTH + 2), "111111", times("0", SETTLE_LENGTH + 8)},
                 times("1", INJECT_AT + 15),
                 {"NNNN", sequence_states(9), "NN"},
                 {times("0", RESET_LENGTH + 4), "111111", times("0", SETTLE_LENGTH + 6)});

        // TEST shorter than the sequence
        timeline("one-cycle TEST", "01000000", "00000000", "11111111", "NNNNRNNN", "00000000");
        timeline("TEST dropped in reset",
                 "0111100000", "0000000000", "1111111111", "NNNNRRRRNN", "0000000000");
        timeline("TEST dropped in settle",
                 {"0", times("1", RESET_LENGTH + 1), "0000"},
                 times("0", RESET_LENGTH + 6),
                 times("1", RESET_LENGTH + 6),
                 {"NNNN", times("R", RESET_LENGTH), "SN"},
                 times("0", RESET_LENGTH + 6));
        timeline("TEST dropped after inject",
                 {"0", times("1", INJECT_AT), "0000"},
                 times("1", INJECT_AT + 5),
                 times("1", INJECT_AT + 5),
                 {"NNNN", sequence_states(0), "N"},
                 {"0000", times("1", INJECT_AT), "0"});

        // rst_n asserted mid-sequence with TEST held high
        timeline("rst_n in reset",
                 {"0", times("1", INJECT_AT + 13), "0000"},
                 times("1", INJECT_AT + 18),
                 {"11111100", times("1", INJECT_AT + 10)},
                 {"NNNNRRNNNNN", sequence_states(6), "N"},
                 {"00001100000", times("1", INJECT_AT + 6), "0"});
        timeline("rst_n in ring",
                 {"0", times("1", 2 * INJECT_AT + 11), "0000"},
                 times("0", 2 * INJECT_AT + 16),
                 {times("1", INJECT_AT + 6), "0", times("1", INJECT_AT + 9)},
                 {"NNNN", sequence_states(2), "NNNN", sequence_states(5), "N"},
                 times("0", 2 * INJECT_AT + 16));
        timeline("rst_n in settle, unknown inputs",
                 {"0", times("1", RESET_LENGTH + 4), "xx", times("1", INJECT_AT + 8), "0000"},
                 {"0", times("1", RESET_LENGTH + 4), "xx", times("1", INJECT_AT + 12)},
                 {times("1", RESET_LENGTH + 5), "00", times("1", INJECT_AT + 12)},
                 {"NNNN", times("R", RESET_LENGTH), "SNNNNN", sequence_states(8), "N"},
                 {"0000", times("1", RESET_LENGTH + 1), "00000", times("1", INJECT_AT + 8), "0"});

        // random sequences
        random_run();
        repeat (4) cycle(1'b0, 1'b0, 1'b1);

        require("inject pulses", inject_pulses, 40);
        require("sequences ended in reset", aborts_reset, 20);
        require("sequences ended in settle", aborts_settle, 5);
        require("resets mid-sequence", resets_midway, 8);
        require("sel changes during ring", sel_changes, 20);
        require("resets with unknown inputs", unknown_resets, 4);
        check_length(24, count_24.completed, count_24.wrong);
        check_length(32, count_32.completed, count_32.wrong);
        check_length(33, count_33.completed, count_33.wrong);

        $display("coverage: %0d cycles, %0d inject pulses, %0d ended in reset, %0d ended in settle",
                 cycle_count, inject_pulses, aborts_reset, aborts_settle);
        $display("coverage: %0d resets mid-sequence, %0d with unknown inputs, %0d sel changes during ring",
                 resets_midway, unknown_resets, sel_changes);
        $display("coverage: %0d, %0d and %0d completed resets of the 24, 32 and 33-cycle copies",
                 count_24.completed, count_32.completed, count_33.completed);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule

// ---- reset length of one copy ---------------------------------------------
module reset_count #(
    parameter int LENGTH       = 24,
    parameter int REPORT_LIMIT = 20
) (
    input logic p1,
    input logic rst_n,
    input logic test,
    input logic sel
);

    logic in_en, inject, rst_int, bus_en, bus_sel, ring;

    seq #(.RESET_CYCLES(LENGTH)) dut (
        .p1     (p1),
        .rst_n  (rst_n),
        .test   (test),
        .sel    (sel),
        .in_en  (in_en),
        .inject (inject),
        .rst_int(rst_int),
        .bus_en (bus_en),
        .bus_sel(bus_sel),
        .ring   (ring)
    );

    int run       = 0;
    int completed = 0;
    int wrong     = 0;

    task automatic report();
        wrong++;
        if (wrong <= REPORT_LIMIT)
            $display("FAIL at %0d ns: rst_int of the %0d-cycle copy high for %0d cycles, then %b%b%b%b",
                     $time, LENGTH, run, in_en, bus_en, inject, ring);
    endtask

    // Outputs move on the rising edge of p1 and inputs after the falling one,
    // so the falling edge sees each cycle's settled state. A reset that does
    // not end in normal operation must last exactly LENGTH cycles and lead to
    // settle, and none may last longer.
    always @(negedge p1) begin
        if (rst_int === 1'b1) begin
            run++;
        end else if (run > 0) begin
            if (in_en !== 1'b1) begin
                completed++;
                if (run != LENGTH || {bus_en, inject, ring} !== 3'b100) report();
            end else if (run > LENGTH) begin
                report();
            end
            run = 0;
        end
    end

endmodule
