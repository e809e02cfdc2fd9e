`timescale 1ns/1ps

module victim_top #(
    parameter logic [15:0] MASK = 16'hFFFF
) (
`include "bench_ports.svh"
);

    localparam int ACCESSES = 27;

    // Cycle 0 starts on the fifth rising edge after rst_n rises, and the
    // accesses run back to back. Each victim is written over its opposite
    // and both its neighbours are then written the other way.
    //
    //   access  operation                    start cycle
    //   0-15    write row 0-15 <- 0x0000     4 * access
    //   16      write row 14 <- 0xFFFF       64
    //   17      write row 14 <- 0x0000       68
    //   18      write row 13 <- 0xFFFF       72
    //   19      write row 15 <- 0xFFFF       76
    //   20      read row 14, expect 0x0000   80
    //   21      write row 1 <- 0xFFFF        84
    //   22      write row 3 <- 0xFFFF        88
    //   23      write row 2 <- 0xFFFF        92
    //   24      write row 1 <- 0x0000        96
    //   25      write row 3 <- 0x0000        100
    //   26      read row 2, expect 0xFFFF    104
    //           last compare, done           108
    int          index;
    int          compares;
    logic        ready;
    logic        writing;
    logic [3:0]  row;
    logic [15:0] word;

    // access list
    always_comb
        case (index)
            16:      {writing, row, word} = {1'b1, 4'd14, 16'hFFFF};
            17:      {writing, row, word} = {1'b1, 4'd14, 16'h0000};
            18:      {writing, row, word} = {1'b1, 4'd13, 16'hFFFF};
            19:      {writing, row, word} = {1'b1, 4'd15, 16'hFFFF};
            20:      {writing, row, word} = {1'b0, 4'd14, 16'h0000};
            21:      {writing, row, word} = {1'b1, 4'd1, 16'hFFFF};
            22:      {writing, row, word} = {1'b1, 4'd3, 16'hFFFF};
            23:      {writing, row, word} = {1'b1, 4'd2, 16'hFFFF};
            24:      {writing, row, word} = {1'b1, 4'd1, 16'h0000};
            25:      {writing, row, word} = {1'b1, 4'd3, 16'h0000};
            26:      {writing, row, word} = {1'b0, 4'd2, 16'hFFFF};
            default: {writing, row, word} = {1'b1, 4'(index), 16'h0000};
        endcase

    wire pending = ready && index < ACCESSES;

    access_engine engine (
        .clk, .rst_n, .q, .pending, .go (pending), .writing, .row, .word, .compared (MASK),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .ready, .index, .compare (), .read_errors (), .errors, .compares, .finished (done),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy,
        .tm_done (), .tm_fails (), .tm_first ()
    );

    assign reads = 6'(compares);

endmodule
