`timescale 1ns/1ps

module access_top #(
    parameter logic [15:0] MASK = 16'hFFFF
) (
`include "bench_ports.svh"
);

    localparam int ACCESSES = 21;

    // Cycle 0 starts on the fifth rising edge after rst_n rises, and the
    // accesses run back to back.
    //
    //   access  operation                    start cycle
    //   0-14    write row 1-15 <- 0x0000     4 * access
    //   15      write row 0 <- 0x0000        60
    //   16      read row 0, expect 0x0000    64
    //   17      write row 0 <- 0xFFFF        68
    //   18      read row 0, expect 0xFFFF    72
    //   19      write row 0 <- 0x0000        76
    //   20      read row 0, expect 0x0000    80
    //           last compare, done           84
    //
    // The first read sets every latch output to 0, so the reads of the one
    // and of the zero after it both move Q and can be timed.
    int          index;
    int          compares;
    logic        ready;
    logic        writing;
    logic [3:0]  row;
    logic [15:0] word;

    // access list
    always_comb
        case (index)
            15:      {writing, row, word} = {1'b1, 4'd0, 16'h0000};
            16:      {writing, row, word} = {1'b0, 4'd0, 16'h0000};
            17:      {writing, row, word} = {1'b1, 4'd0, 16'hFFFF};
            18:      {writing, row, word} = {1'b0, 4'd0, 16'hFFFF};
            19:      {writing, row, word} = {1'b1, 4'd0, 16'h0000};
            20:      {writing, row, word} = {1'b0, 4'd0, 16'h0000};
            default: {writing, row, word} = {1'b1, 4'(index + 1), 16'h0000};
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
