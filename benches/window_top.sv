`timescale 1ns/1ps

// The window deck has a latch in column 0 only, so only that bit of Q is
// compared.
module window_top #(
    parameter logic [15:0] MASK = 16'h0001
) (
`include "bench_ports.svh"
);

    localparam int ACCESSES = 24;

    // Cycle 0 starts on the fifth rising edge after rst_n rises. The deck
    // pulls rst_n low in cycle 78, which cuts access 19. The sequence does
    // not rewind: access 20 starts on the fifth rising edge after rst_n
    // rises again, that is in cycle c + 5 when rst_n rises in cycle c
    // (cycle 80 without the reset), and the rest follows back to back.
    //
    //   access  operation                    start cycle
    //   0-14    write row 1-15 <- 0x0000     4 * access
    //   15      write row 0 <- 0xFFFF        60
    //   16      write row 0 <- 0x0000        64
    //   17      write row 0 <- 0xAAAA        68
    //   18      write row 2 <- 0xFFFF        72
    //   19      write row 2 <- 0x0000        76
    //   20      write row 3 <- 0xFFFF        c + 5
    //   21      read row 0, expect 0xAAAA    c + 9
    //   22      read row 2, not judged       c + 13
    //   23      read row 3, expect 0xFFFF    c + 17
    //           last compare, done           c + 21
    int          index;
    int          compares;
    logic        ready;
    logic        writing;
    logic        judged;
    logic [3:0]  row;
    logic [15:0] word;

    // access list
    always_comb
        case (index)
            15:      {writing, judged, row, word} = {1'b1, 1'b0, 4'd0, 16'hFFFF};
            16:      {writing, judged, row, word} = {1'b1, 1'b0, 4'd0, 16'h0000};
            17:      {writing, judged, row, word} = {1'b1, 1'b0, 4'd0, 16'hAAAA};
            18:      {writing, judged, row, word} = {1'b1, 1'b0, 4'd2, 16'hFFFF};
            19:      {writing, judged, row, word} = {1'b1, 1'b0, 4'd2, 16'h0000};
            20:      {writing, judged, row, word} = {1'b1, 1'b0, 4'd3, 16'hFFFF};
            21:      {writing, judged, row, word} = {1'b0, 1'b1, 4'd0, 16'hAAAA};
            22:      {writing, judged, row, word} = {1'b0, 1'b0, 4'd2, 16'h0000};
            23:      {writing, judged, row, word} = {1'b0, 1'b1, 4'd3, 16'hFFFF};
            default: {writing, judged, row, word} = {1'b1, 1'b0, 4'(index + 1), 16'h0000};
        endcase

    wire pending = ready && index < ACCESSES;

    access_engine engine (
        .clk, .rst_n, .q, .pending, .go (pending), .writing, .row, .word, .compared (judged ? MASK : 16'h0000),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .ready, .index, .compare (), .read_errors (), .errors, .compares, .finished (done),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy,
        .tm_done (), .tm_fails (), .tm_first ()
    );

    assign reads = 6'(compares);

endmodule
