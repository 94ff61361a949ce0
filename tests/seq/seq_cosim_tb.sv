// ---------------------------------------------------------------------------
// seq_cosim_tb.sv : p1 through the bridge's unknown band, wrapped and bare
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_cosim_tb;

    localparam real PERIOD = 100.0;

    logic p1 = 1'b0, rst_n = 1'b0, test = 1'b0, sel = 1'b1;
    logic in_en, inject, rst_int, bus_en, bus_sel, ring;
    logic bare_in_en, bare_inject, bare_rst_int, bare_bus_en, bare_bus_sel, bare_ring;
    realtime wrapped_rise, wrapped_fall, bare_rise, bare_fall;

    seq_cosim wrapped (.*);

    seq bare (
        .p1(p1), .rst_n(rst_n), .test(test), .sel(sel),
        .in_en(bare_in_en), .inject(bare_inject), .rst_int(bare_rst_int),
        .bus_en(bare_bus_en), .bus_sel(bare_bus_sel), .ring(bare_ring)
    );

    // p1 as the bridge hands it over: every rise and fall through x, and one
    // rise repeated within the period
    initial begin
        for (int cycle = 0; cycle < 60; cycle++) begin
            #6.8 p1 = 1'bx;
            #0.5 p1 = 1'b1;
            if (cycle == 20) begin
                #2.0 p1 = 1'b0;
                #1.0 p1 = 1'b1;
                #42.0 p1 = 1'bx;
            end else begin
                #45.0 p1 = 1'bx;
            end
            #0.1 p1 = 1'b0;
            #(PERIOD - 52.4);
        end
        $display("wrapped_reset_periods = %0.2f", (wrapped_fall - wrapped_rise) / PERIOD);
        $display("bare_reset_periods = %0.2f", (bare_fall - bare_rise) / PERIOD);
        $display("wrapped_bus_sel = %b", bus_sel);
        $display("bare_bus_sel = %b", bare_bus_sel);
        $finish;
    end

    initial begin
        #20.0 rst_n = 1'bx;
        #0.4  rst_n = 1'b1;
        #280.0 test = 1'bx;
        #0.4   test = 1'b1;
    end

    always @(posedge rst_int) wrapped_rise = $realtime;
    always @(negedge rst_int) wrapped_fall = $realtime;
    always @(posedge bare_rst_int) bare_rise = $realtime;
    always @(negedge bare_rst_int) bare_fall = $realtime;

endmodule
