`timescale 1ns/1ps

// d_cosim takes these ports in declaration order, the inputs as its first
// vector and the outputs as its second, and every bus most significant bit
// first (q15 down to q0). The decks list their nodes in that order.
// Only the columns set in MASK are compared, so that a deck with fewer
// columns of cells can leave the other Q inputs open.
module pattern_top #(
    parameter logic [15:0] MASK = 16'hFFFF,
    parameter int ACCESSES = 64,
    parameter bit SOLID = 1'b0
) (
`include "bench_ports.svh"
);

    // The plusarg +solid writes 0x0000 and then 0xFFFF in place of the
    // checkerboard. It takes no value because ngspice reads a name=value
    // pair in sim_args as a parameter.
    logic solid;
    initial solid = SOLID || $test$plusargs("solid");

    int     index;
    int     compares;
    logic   ready;

    // access list, index bits: [5] inverse pass, [4] read, [3:0] row
    wire        inverse = index[5];
    wire        reading = index[4];
    wire [3:0]  row     = index[3:0];
    wire [15:0] word    = solid ? {16{inverse}} : (row[0] ^ inverse) ? 16'h5555 : 16'hAAAA;
    wire        pending = ready && index < ACCESSES;

    access_engine engine (
        .clk, .rst_n, .q, .pending, .go (pending), .writing (!reading), .row, .word, .compared (MASK),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .ready, .index, .compare (), .read_errors (), .errors, .compares, .finished (done),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy,
        .tm_done (), .tm_fails (), .tm_first ()
    );

    assign reads = 6'(compares);

endmodule
