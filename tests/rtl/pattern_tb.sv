`timescale 1ns/1ps

module pattern_case #(
    parameter string       NAME      = "perfect",
    parameter logic [15:0] STUCK_ONE = '0,
    parameter logic [15:0] STUCK_ZERO = '0,
    parameter logic [15:0] FLOAT     = '0,
    parameter logic [15:0] UNKNOWN   = '0,
    parameter int          SWAP_A    = 0,
    parameter int          SWAP_B    = 0,
    parameter int          EXPECTED  = 0,
    parameter int          EXPECTED_SOLID = EXPECTED
) (
    input  logic clk,
    input  logic rst_n,
    output int   failures
);

    wire [15:0] wwl_sel, rwl_sel, wdata, good;
    wire        boost, wen, hold, pdis, sae, busy, done;
    wire [9:0]  errors;
    wire [5:0]  reads;
    logic [15:0] q;

    array_model array (
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .wdata (wdata), .wen (wen), .hold (hold),
        .pdis (pdis), .sae (sae), .q (good)
    );

    // fault between the array and the driver
    always @* begin
        q = good;
        q[SWAP_A] = good[SWAP_B];
        q[SWAP_B] = good[SWAP_A];
        for (int i = 0; i < 16; i++) begin
            if (STUCK_ONE[i]) q[i] = 1'b1;
            if (STUCK_ZERO[i]) q[i] = 1'b0;
            if (FLOAT[i]) q[i] = 1'bz;
            if (UNKNOWN[i]) q[i] = 1'bx;
        end
    end

    pattern_top driver (
        .clk (clk), .rst_n (rst_n), .q (q),
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
        .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
        .errors (errors), .reads (reads), .done (done)
    );

    // access counts from the array side
    int writes_seen = 0;
    int reads_seen = 0;
    realtime first_busy = 0.0;

    always @(negedge boost) if (rst_n === 1'b1) writes_seen++;
    always @(negedge sae) if (rst_n === 1'b1) reads_seen++;
    always @(posedge busy) if (first_busy == 0.0) first_busy = $realtime;

    task automatic report(input realtime reset_release, input realtime period);
        int expected = driver.solid ? EXPECTED_SOLID : EXPECTED;
        failures = 0;
        if (done !== 1'b1 || reads !== 6'd32 || errors !== 10'(expected)) failures++;
        if (writes_seen != 32 || reads_seen != 32) failures++;
        if (first_busy < reset_release + 3 * period) failures++;
        $display("%-26s errors = %4d (expected %4d), reads = %0d, done = %b, accesses %0d + %0d, first access %0.1f ns after reset%0s",
                 NAME, errors, expected, reads, done, writes_seen, reads_seen, first_busy - reset_release,
                 failures ? "  FAIL" : "");
    endtask

endmodule

module pattern_tb;

    localparam real PERIOD = 5.0;
    localparam realtime RELEASE = 12.3;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    int failed [10];
    int failures = 0;

    // A stuck bit is wrong in half the reads of its column, and a swap of
    // two columns of unlike parity makes both wrong in every checkerboard
    // read. The checkerboard cannot see a swap of two columns of like
    // parity, and the solid pattern (+solid) sees no swap at all.
    pattern_case #(.NAME("perfect"), .EXPECTED(0)) perfect (clk, rst_n, failed[0]);
    pattern_case #(.NAME("column 3 stuck at one"), .STUCK_ONE(16'h0008), .EXPECTED(16)) stuck_one (clk, rst_n, failed[1]);
    pattern_case #(.NAME("column 8 stuck at zero"), .STUCK_ZERO(16'h0100), .EXPECTED(16)) stuck_zero (clk, rst_n, failed[2]);
    pattern_case #(.NAME("columns 2, 9 stuck at one"), .STUCK_ONE(16'h0204), .EXPECTED(32)) two_stuck (clk, rst_n, failed[3]);
    pattern_case #(.NAME("columns 0, 1 swapped"), .SWAP_A(0), .SWAP_B(1), .EXPECTED(64), .EXPECTED_SOLID(0)) swap_unlike (clk, rst_n, failed[4]);
    pattern_case #(.NAME("columns 4, 6 swapped"), .SWAP_A(4), .SWAP_B(6), .EXPECTED(0)) swap_like (clk, rst_n, failed[5]);
    pattern_case #(.NAME("column 7 floating"), .FLOAT(16'h0080), .EXPECTED(32)) floating (clk, rst_n, failed[6]);
    pattern_case #(.NAME("column 12 unknown"), .UNKNOWN(16'h1000), .EXPECTED(32)) unknown (clk, rst_n, failed[7]);
    pattern_case #(.NAME("no array"), .FLOAT(16'hFFFF), .EXPECTED(512)) no_array (clk, rst_n, failed[8]);
    pattern_case #(.NAME("column 15 stuck, 5 unknown"), .STUCK_ONE(16'h8000), .UNKNOWN(16'h0020), .EXPECTED(48)) mixed (clk, rst_n, failed[9]);

    initial begin
        $display("pattern: %0s", perfect.driver.solid ? "solid" : "checkerboard");
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        #(1500.0);
        perfect.report(RELEASE, PERIOD);
        stuck_one.report(RELEASE, PERIOD);
        stuck_zero.report(RELEASE, PERIOD);
        two_stuck.report(RELEASE, PERIOD);
        swap_unlike.report(RELEASE, PERIOD);
        swap_like.report(RELEASE, PERIOD);
        floating.report(RELEASE, PERIOD);
        unknown.report(RELEASE, PERIOD);
        no_array.report(RELEASE, PERIOD);
        mixed.report(RELEASE, PERIOD);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
