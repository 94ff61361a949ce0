// ---------------------------------------------------------------------------
// seq.sv : production-test sequencer for the TRESQ biquad
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq #(
    parameter int RESET_CYCLES  = 32,
    parameter int SETTLE_CYCLES = 2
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

    typedef enum logic [2:0] {
        NORMAL = 3'd0,
        RESET  = 3'd1,
        SETTLE = 3'd2,
        INJECT = 3'd3,
        RING   = 3'd4
    } state_t;

    localparam int COUNT_BITS = $clog2(RESET_CYCLES > SETTLE_CYCLES ? RESET_CYCLES : SETTLE_CYCLES);

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] test_sync;
    logic [1:0] sel_sync;
    logic       test_seen;

    // synchronisers
    always_ff @(posedge p1 or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= 2'b00;
            sel_sync  <= 2'b00;
        end else begin
            test_sync <= {test_sync[0], test};
            sel_sync  <= {sel_sync[0], sel};
        end
    end

    assign test_seen = test_sync[1];

    // sequence
    always_ff @(posedge p1 or negedge rst_n) begin
        if (!rst_n) begin
            state <= NORMAL;
            count <= '0;
        end else if (!test_seen) begin
            state <= NORMAL;
            count <= '0;
        end else begin
            case (state)
                NORMAL: begin
                    state <= RESET;
                    count <= COUNT_BITS'(RESET_CYCLES - 1);
                end
                RESET: begin
                    if (count == 0) begin
                        state <= SETTLE;
                        count <= COUNT_BITS'(SETTLE_CYCLES - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end
                SETTLE: begin
                    if (count == 0) state <= INJECT;
                    else            count <= count - 1'b1;
                end
                INJECT:  state <= RING;
                default: state <= RING;
            endcase
        end
    end

    // outputs
    always_comb begin
        in_en   = (state == NORMAL);
        rst_int = (state == RESET);
        inject  = (state == INJECT);
        ring    = (state == RING);
        bus_en  = (state != NORMAL);
        bus_sel = bus_en & sel_sync[1];
    end

endmodule
