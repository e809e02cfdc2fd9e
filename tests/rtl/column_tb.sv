`timescale 1ns/1ps

module column_tb;

    localparam real     PERIOD  = 5.0;
    localparam realtime RELEASE = 12.3;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    // Only column 0 is compared, one bit in each of the 32 reads. A stuck
    // bit there is wrong in half of them.
    bench_case #(.TOP("column"), .NAME("perfect"), .READS(32)) perfect (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("column 0 stuck at one"), .STUCK_ONE(16'h0001), .ERRORS(16), .READS(32)) stuck_one (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("column 0 stuck at zero"), .STUCK_ZERO(16'h0001), .ERRORS(16), .READS(32)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("column 0 unknown"), .UNKNOWN(16'h0001), .ERRORS(32), .READS(32)) unknown (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("column 0 floating"), .FLOAT(16'h0001), .ERRORS(32), .READS(32)) floating (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("columns 1-15 floating"), .FLOAT(16'hFFFE), .READS(32)) open_rest (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("columns 1-15 unknown"), .UNKNOWN(16'hFFFE), .READS(32)) unknown_rest (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("columns 1-15 stuck at one"), .STUCK_ONE(16'hFFFE), .READS(32)) stuck_rest (clk, rst_n);
    bench_case #(.TOP("column"), .NAME("column 0 stuck at zero, rest open"), .STUCK_ZERO(16'h0001), .FLOAT(16'hFFFE),
                 .ERRORS(16), .READS(32)) mixed (clk, rst_n);

    int failed [9];
    int failures = 0;

    initial begin
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        #(1500.0);
        if (perfect.writes_seen != 32 || perfect.reads_seen != 32) begin
            failures++;
            $display("FAIL %0d writes and %0d reads, expected 32 each", perfect.writes_seen, perfect.reads_seen);
        end
        perfect.report(failed[0]);
        stuck_one.report(failed[1]);
        stuck_zero.report(failed[2]);
        unknown.report(failed[3]);
        floating.report(failed[4]);
        open_rest.report(failed[5]);
        unknown_rest.report(failed[6]);
        stuck_rest.report(failed[7]);
        mixed.report(failed[8]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
