`timescale 1ns/1ps

module victim_gap_top #(
    parameter logic [15:0] MASK = 16'hFFFF
) (
`include "bench_ports.svh"
);

    localparam int ACCESSES = 7;
    // 1 us in hold before the first access, so that HB and the ladder have settled
    localparam int SETTLE_CYCLES = 200;
    // 100 ns idle after the first burst, long enough for HOLD to reconnect the bitlines
    localparam int GAP_CYCLES = 20;

    // The zero written over a one comes 100 ns after a write of 0x0000, while HB
    // is still recovering from the sixteen grounded bitlines that HOLD reconnected,
    // and both neighbouring rows are then written to one.
    //
    //   access  operation
    //   0       write row 13 <- 0x0000
    //   1       write row 14 <- 0xFFFF
    //   2       write row 15 <- 0x0000
    //           idle, GAP_CYCLES
    //   3       write row 14 <- 0x0000
    //   4       write row 13 <- 0xFFFF
    //   5       write row 15 <- 0xFFFF
    //   6       read row 14, expect 0x0000
    int          index;
    int          compares;
    int          wait_left = SETTLE_CYCLES;
    logic        gap_done = 1'b0;
    logic        ready;
    logic        writing;
    logic [3:0]  row;
    logic [15:0] word;

    // access list
    always_comb
        case (index)
            0:       {writing, row, word} = {1'b1, 4'd13, 16'h0000};
            1:       {writing, row, word} = {1'b1, 4'd14, 16'hFFFF};
            2:       {writing, row, word} = {1'b1, 4'd15, 16'h0000};
            3:       {writing, row, word} = {1'b1, 4'd14, 16'h0000};
            4:       {writing, row, word} = {1'b1, 4'd13, 16'hFFFF};
            5:       {writing, row, word} = {1'b1, 4'd15, 16'hFFFF};
            default: {writing, row, word} = {1'b0, 4'd14, 16'h0000};
        endcase

    wire pending = ready && index < ACCESSES;
    wire go = pending && wait_left == 0;

    // Index reaches 3 on the edge that starts access 2, whose last cycle is two edges after this
    // one, so the gap counts from there.
    always_ff @(posedge clk)
        if (ready) begin
            if (wait_left > 0)
                wait_left <= wait_left - 1;
            else if (index == 3 && !gap_done) begin
                wait_left <= 2 + GAP_CYCLES;
                gap_done  <= 1'b1;
            end
        end

    access_engine engine (
        .clk, .rst_n, .q, .pending, .go, .writing, .row, .word, .compared (MASK),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .ready, .index, .compare (), .read_errors (), .errors, .compares, .finished (done),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy,
        .tm_done (), .tm_fails (), .tm_first ()
    );

    assign reads = 6'(compares);

endmodule
