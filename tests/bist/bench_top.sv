// Self-test bench top
`timescale 1ns / 1ps

module bench_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start_pulse,
    input  logic [15:0] pause_cycles,
    input  logic [15:0] Q,
    output logic        macro_clk,
    output logic        CEN,
    output logic        WEN,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic [15:0] BWEN,
    output logic        clock_hold,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_address,
    output logic [3:0]  fail_bit
);

    // Gate the macro clock as the tile's clock source does
    assign macro_clk = clk & ~clock_hold;

    tetgate_bist controller (
        .clk          (clk),
        .rst_n        (rst_n),
        .start_pulse  (start_pulse),
        .pause_cycles (pause_cycles),
        .Q            (Q),
        .CEN          (CEN),
        .WEN          (WEN),
        .A            (A),
        .D            (D),
        .BWEN         (BWEN),
        .clock_hold   (clock_hold),
        .busy         (busy),
        .done         (done),
        .fail         (fail),
        .fail_address (fail_address),
        .fail_bit     (fail_bit)
    );

endmodule
