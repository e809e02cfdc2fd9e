`timescale 1ns/1ps

module retention_tb;

    localparam real PERIOD      = 5.0;
    localparam int  WRITE_EDGES = 69;
    localparam int  PAIR_EDGES  = 17;

    logic clk = 1'b0;
    logic rst_n;

    // Rows 0-7 hold zeros and rows 8-15 ones, so a stuck bit is wrong in
    // the eight reads of one half.
    bench_case #(.TOP("retain"), .NAME("perfect"), .READS(16)) perfect (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 5 stuck at one"), .STUCK_ONE(16'h0020), .ERRORS(8), .READS(16)) stuck_one (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 15 stuck at zero"), .STUCK_ZERO(16'h8000), .ERRORS(8), .READS(16)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 3 unknown"), .UNKNOWN(16'h0008), .ERRORS(16), .READS(16)) unknown (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 10 floating"), .FLOAT(16'h0400), .ERRORS(16), .READS(16)) floating (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("row 6 lost"), .LOST_ROW(6), .ERRORS(16), .READS(16)) lost (clk, rst_n);

    int failed [6];
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // Burst b starts when the clock restarts, and its edge n comes n - 0.5
    // periods later.
    realtime burst_start [9];
    int      extra [9] = '{0, 0, 0, 0, 0, 0, 0, 0, 0};
    logic    reset_hold;

    task automatic pulses(input int edges);
        repeat (edges) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    task automatic locate(input realtime at, output int burst, output int edge_number);
        burst = 0;
        for (int b = 1; b < 9; b++)
            if (at >= burst_start[b])
                burst = b;
        edge_number = int'((at - burst_start[burst]) / PERIOD + 0.5);
    endtask

    task automatic stopped(input int burst);
        if (perfect.busy !== 1'b0)
            fail($sformatf("busy is high where burst %0d stops", burst));
    endtask

    int burst, edge_number, shift, want_burst, want_edge;

    initial begin
        reset_hold = $test$plusargs("reset_hold");
        if ($test$plusargs("extra"))
            extra = '{3, 2, 3, 0, 0, 0, 0, 0, 0};
        if (reset_hold)
            extra = '{8, 8, 8, 8, 8, 8, 8, 8, 8};

        // edges while in reset do not count
        rst_n = 1'b0;
        pulses(3);
        #10 rst_n = 1'b1;
        #2;

        burst_start[0] = $realtime;
        pulses(WRITE_EDGES + extra[0]);
        stopped(0);

        // log-spaced holds from 0.2 to 25.6 us
        for (int k = 0; k < 8; k++) begin
            if (reset_hold)
                #50 rst_n = 1'b0;
            #(200.0 * (1 << k));
            rst_n = 1'b1;
            #2;
            burst_start[k + 1] = $realtime;
            pulses(PAIR_EDGES + extra[k + 1]);
            stopped(k + 1);
        end
        #10;

        if (perfect.writes_seen != 16 || perfect.reads_seen != 16 || perfect.starts != 32)
            fail($sformatf("%0d writes, %0d reads and %0d accepts, expected 16, 16 and 32",
                           perfect.writes_seen, perfect.reads_seen, perfect.starts));

        for (int n = 0; n < 16 && n < perfect.writes_seen; n++)
            if (perfect.write_row[n] != n || perfect.write_data[n] !== {16{n >= 8}})
                fail($sformatf("write %0d went to row %0d with %h", n, perfect.write_row[n], perfect.write_data[n]));

        // Without rst_n over the stops, the extra edges of the earlier
        // bursts move each pair earlier.
        shift = 0;
        for (int n = 0; n < 32 && n < perfect.starts; n++) begin
            locate(perfect.start_at[n], burst, edge_number);
            if (n < 16) begin
                want_burst = 0;
                want_edge = 5 + 4 * n;
            end else begin
                want_burst = (n - 16) / 2 + 1;
                shift = reset_hold ? 0 : shift + (n % 2 == 0 ? extra[want_burst - 1] : 0);
                want_edge = 9 + 4 * (n % 2) - shift;
            end
            if (burst != want_burst || edge_number != want_edge || perfect.start_write[n] != (n < 16))
                fail($sformatf("access %0d started on edge %0d of burst %0d, expected edge %0d of burst %0d",
                               n, edge_number, burst, want_edge, want_burst));
        end

        for (int n = 0; n < 16 && n < perfect.reads_seen; n++)
            if (perfect.read_row[n] != (n % 2) * 8 + n / 2)
                fail($sformatf("read %0d came from row %0d", n, perfect.read_row[n]));

        locate(perfect.done_at, burst, edge_number);
        if (burst != 8 || edge_number != PAIR_EDGES - shift)
            fail($sformatf("done on edge %0d of burst %0d, expected edge %0d of burst 8", edge_number, burst,
                           PAIR_EDGES - shift));

        $display("retention: %0s, extra edges %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 reset_hold ? "rst_n low over every stop" : "clock stops only",
                 extra[0], extra[1], extra[2], extra[3], extra[4], extra[5], extra[6], extra[7], extra[8]);
        perfect.report(failed[0]);
        stuck_one.report(failed[1]);
        stuck_zero.report(failed[2]);
        unknown.report(failed[3]);
        floating.report(failed[4]);
        lost.report(failed[5]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
