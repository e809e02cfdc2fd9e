`timescale 1ns/1ps

// d_cosim takes these ports in declaration order, the inputs as its first
// vector and the outputs as its second, and every bus most significant bit
// first. The test-mode deck lists its nodes in that order.
module test_mode_top #(
    parameter logic [7:0] WAIT = 8'd1,
    parameter bit STRESS = 1'b1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    output logic [15:0] wwl_sel,
    output logic [15:0] rwl_sel,
    output logic        boost,
    output logic [15:0] wdata,
    output logic        wen,
    output logic        hold,
    output logic        pdis,
    output logic        sae,
    output logic        busy,
    output logic        tm_done,
    output logic [8:0]  tm_fails,
    output logic [7:0]  tm_first
);

    // TM_EN rises once the engine's start wait after reset is over, and stays high
    logic tm_en;

    access_engine engine (
        .clk, .rst_n, .q, .pending (1'b0), .go (1'b0), .writing (1'b0), .row (4'd0), .word (16'd0), .compared (16'd0),
        .tm_en, .tm_stress (STRESS), .wait_cycles (WAIT),
        .ready (tm_en), .index (), .compare (), .read_errors (), .errors (), .compares (), .finished (),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy, .tm_done, .tm_fails, .tm_first
    );

endmodule
