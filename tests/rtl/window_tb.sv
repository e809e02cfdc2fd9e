`timescale 1ns/1ps

module window_tb;

    localparam real     PERIOD  = 5.0;
    localparam realtime RELEASE = 12.3;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    // Row 0 ends with 0xAAAA and row 3 with 0xFFFF, and only column 0 is
    // compared, so a stuck bit there is wrong in one read and a fault in
    // any other column counts nothing. Row 2 is read but not judged.
    bench_case #(.TOP("window"), .NAME("perfect"), .READS(3)) perfect (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("column 0 stuck at one"), .STUCK_ONE(16'h0001), .ERRORS(1), .READS(3)) stuck_one (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("column 0 stuck at zero"), .STUCK_ZERO(16'h0001), .ERRORS(1), .READS(3)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("column 0 unknown"), .UNKNOWN(16'h0001), .ERRORS(2), .READS(3)) unknown (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("columns 1-15 floating"), .FLOAT(16'hFFFE), .READS(3)) floating (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("row 2 lost"), .LOST_ROW(2), .READS(3)) lost_cut (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("row 3 lost"), .LOST_ROW(3), .ERRORS(1), .READS(3)) lost_kept (clk, rst_n);
    bench_case #(.TOP("window"), .NAME("no array"), .FLOAT(16'hFFFF), .ERRORS(2), .READS(3)) no_array (clk, rst_n);

    int failed [8];
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    function automatic bit near(input realtime time_a, input realtime time_b);
        return time_a - time_b < 0.001 && time_b - time_a < 0.001;
    endfunction

    // expected writes in order, the cut one included
    int          write_rows [21] = '{1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 0, 0, 0, 2, 2, 3};
    logic [15:0] write_words [21] = '{16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000,
                                      16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000, 16'h0000,
                                      16'h0000, 16'hFFFF, 16'h0000, 16'hAAAA, 16'hFFFF, 16'h0000, 16'hFFFF};
    int          read_rows [3] = '{0, 2, 3};

    // +short releases rst_n inside cycle 78, otherwise it stays low into cycle 81.
    logic    short_pulse;
    realtime first;
    int      restart;
    int      cycle;

    initial begin
        short_pulse = $test$plusargs("short");
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        @(negedge perfect.hold);
        first = $realtime;

        // cycle 2 of access 19, the sixth write of the list
        #(78.4 * PERIOD);
        if (perfect.boost !== 1'b1 || perfect.wwl_sel !== 16'h0004 || perfect.wdata !== 16'h0000)
            fail("the reset does not fall in cycle 2 of the write of 0x0000 to row 2");
        rst_n = 1'b0;
        #((short_pulse ? 0.3 : 2.9) * PERIOD);
        rst_n = 1'b1;
        restart = int'($floor(($realtime - first) / PERIOD));
        #(40 * PERIOD);

        if (perfect.starts != 24)
            fail($sformatf("%0d accesses started, expected 24", perfect.starts));
        for (int n = 0; n < 24 && n < perfect.starts; n++) begin
            cycle = n < 20 ? 4 * n : restart + 5 + 4 * (n - 20);
            if (!near(perfect.start_at[n], first + cycle * PERIOD) || perfect.start_write[n] != (n <= 20))
                fail($sformatf("access %0d: %0s started at cycle %0.2f, expected %0s at cycle %0d", n,
                               perfect.start_write[n] ? "write" : "read", (perfect.start_at[n] - first) / PERIOD,
                               n <= 20 ? "write" : "read", cycle));
        end

        if (perfect.writes_seen != 21)
            fail($sformatf("%0d write pulses, expected 21", perfect.writes_seen));
        for (int n = 0; n < 21 && n < perfect.writes_seen; n++)
            if (perfect.write_row[n] != write_rows[n] || perfect.write_data[n] !== write_words[n])
                fail($sformatf("write %0d went to row %0d with %h", n, perfect.write_row[n], perfect.write_data[n]));

        if (perfect.reads_seen != 3)
            fail($sformatf("%0d read pulses, expected 3", perfect.reads_seen));
        for (int n = 0; n < 3 && n < perfect.reads_seen; n++)
            if (perfect.read_row[n] != read_rows[n])
                fail($sformatf("read %0d came from row %0d", n, perfect.read_row[n]));

        if (!near(perfect.done_at, first + (restart + 21) * PERIOD))
            fail($sformatf("done at cycle %0.2f, expected %0d", (perfect.done_at - first) / PERIOD, restart + 21));

        $display("window: rst_n low from cycle 78, up in cycle %0d, write of row 3 at cycle %0d",
                 restart, restart + 5);
        perfect.report(failed[0]);
        stuck_one.report(failed[1]);
        stuck_zero.report(failed[2]);
        unknown.report(failed[3]);
        floating.report(failed[4]);
        lost_cut.report(failed[5]);
        lost_kept.report(failed[6]);
        no_array.report(failed[7]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
