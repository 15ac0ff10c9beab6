// Testbench wrapper: the controller with a transport delay on its macro inputs
`timescale 1ns / 1ps

module bist_top #(
    parameter real OUTPUT_DELAY_NS = 1.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] q,

    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,

    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_address,
    output logic [3:0]  fail_bit
);

    logic        ce;
    logic        we;
    logic [3:0]  a;
    logic [15:0] d;

    bist_march dut (
        .clk, .rst_n, .start,
        .ce, .we, .a, .d, .q,
        .done, .fail, .fail_address, .fail_bit
    );

    // The routed path from the controller's registers to the macro must give
    // at least the macro's 0.3 ns hold time, which the flow holds with its
    // minimum output delay. We stand in for it with 1 ns here, and build once
    // with 0 ns to see the memory model refuse it.
    always @(ce) mem_ce <= #(OUTPUT_DELAY_NS) ce;
    always @(we) mem_we <= #(OUTPUT_DELAY_NS) we;
    always @(a)  mem_a  <= #(OUTPUT_DELAY_NS) a;
    always @(d)  mem_d  <= #(OUTPUT_DELAY_NS) d;

endmodule
