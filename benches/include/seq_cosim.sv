// ---------------------------------------------------------------------------
// seq_cosim.sv : sequencer with clean inputs for ngspice's d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The input bridge gives x while a pin lies between its two thresholds, so a
// p1 rise with a time point inside that band reaches Icarus as 0, x, 1: two
// posedges, each counted by the sequencer. Every input therefore keeps its
// last known level through x and z, and p1 may rise at most once in
// MIN_SPACING_NS. Each absorbed edge is printed to the run's log.
module seq_cosim #(
    parameter real MIN_SPACING_NS = 50.0
) (
    input  logic p1,
    input  logic rst_n,
    input  logic test,
    input  logic sel,
    output logic in_en,
    output logic inject,
    output logic rst_int,
    output logic bus_en,
    output logic bus_sel,
    output logic ring
);

    logic    clock   = 1'b0;
    logic    p1_last = 1'b0;
    logic    rst_n_known = 1'b0;
    logic    test_known  = 1'b0;
    logic    sel_known   = 1'b0;
    realtime rise_at    = -1.0e9;
    realtime unknown_at = 0.0;

    // p1
    always @(p1) begin
        if (p1 === 1'b1 && !clock) begin
            if (p1_last !== 1'b0)
                $display("seq_cosim: p1 rose through %b from %0.3f ns to %0.3f ns, passed as one edge",
                         p1_last, unknown_at, $realtime);
            if ($realtime - rise_at < MIN_SPACING_NS)
                $display("seq_cosim: p1 rose again at %0.3f ns, %0.3f ns after the edge at %0.3f ns, ignored",
                         $realtime, $realtime - rise_at, rise_at);
            else begin
                clock   = 1'b1;
                rise_at = $realtime;
            end
        end else if (p1 === 1'b0) begin
            clock = 1'b0;
        end else if (p1 !== 1'b1 && p1_last === 1'b0) begin
            unknown_at = $realtime;
        end
        p1_last = p1;
    end

    // other pins
    // A pin that never changes, such as sel tied to vdd, raises no event, so
    // each one is passed through directly whenever it is known.
    always @(rst_n) if (rst_n === 1'b0 || rst_n === 1'b1) rst_n_known = rst_n;
    always @(test)  if (test === 1'b0 || test === 1'b1) test_known = test;
    always @(sel)   if (sel === 1'b0 || sel === 1'b1) sel_known = sel;

    wire rst_n_clean = (rst_n === 1'b0 || rst_n === 1'b1) ? rst_n : rst_n_known;
    wire test_clean  = (test === 1'b0 || test === 1'b1) ? test : test_known;
    wire sel_clean   = (sel === 1'b0 || sel === 1'b1) ? sel : sel_known;

    seq core (
        .p1      (clock),
        .rst_n   (rst_n_clean),
        .test    (test_clean),
        .sel     (sel_clean),
        .in_en   (in_en),
        .inject  (inject),
        .rst_int (rst_int),
        .bus_en  (bus_en),
        .bus_sel (bus_sel),
        .ring    (ring)
    );

endmodule
