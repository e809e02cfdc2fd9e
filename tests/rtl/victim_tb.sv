`timescale 1ns/1ps

module victim_tb;

    localparam real     PERIOD  = 5.0;
    localparam realtime RELEASE = 12.3;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    // Row 14 is read holding 0x0000 and row 2 holding 0xFFFF, so a bit stuck
    // at one is wrong in the first read and a bit stuck at zero in the second.
    // The deck has cells in column 0 only.
    bench_case #(.TOP("victim"), .NAME("perfect"), .READS(2)) perfect (clk, rst_n);
    bench_case #(.TOP("victim"), .NAME("column 0 stuck at one"), .STUCK_ONE(16'h0001), .ERRORS(1), .READS(2)) stuck_one (clk, rst_n);
    bench_case #(.TOP("victim"), .NAME("column 0 stuck at zero"), .STUCK_ZERO(16'h0001), .ERRORS(1), .READS(2)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("victim"), .NAME("column 0 unknown"), .UNKNOWN(16'h0001), .ERRORS(2), .READS(2)) unknown (clk, rst_n);
    bench_case #(.TOP("victim"), .NAME("open columns floating"), .FLOAT(16'hFFFE), .ERRORS(0), .READS(2)) floating (clk, rst_n);
    bench_case #(.TOP("victim"), .NAME("row 2 lost"), .LOST_ROW(2), .ERRORS(1), .READS(2)) lost (clk, rst_n);

    int failed [6];
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    function automatic bit near(input realtime time_a, input realtime time_b);
        return time_a - time_b < 0.001 && time_b - time_a < 0.001;
    endfunction

    // writes in order: rows 0 to 15 with zeros, then the two victims and their neighbours
    localparam int WRITES = 25;

    function automatic int write_row(input int n);
        int rows [9] = '{14, 14, 13, 15, 1, 3, 2, 1, 3};
        return n < 16 ? n : rows[n - 16];
    endfunction

    function automatic logic [15:0] write_word(input int n);
        logic [8:0] ones = 9'b001111101;
        return n < 16 ? 16'h0000 : {16{ones[n - 16]}};
    endfunction

    realtime first;
    bit      write;

    initial begin
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        @(negedge perfect.hold);
        first = $realtime;
        #(112 * PERIOD);

        if (perfect.starts != 27)
            fail($sformatf("%0d accesses started, expected 27", perfect.starts));
        for (int n = 0; n < 27 && n < perfect.starts; n++) begin
            write = n != 20 && n != 26;
            if (!near(perfect.start_at[n], first + 4 * n * PERIOD) || perfect.start_write[n] != write)
                fail($sformatf("access %0d started at cycle %0.2f", n, (perfect.start_at[n] - first) / PERIOD));
        end

        if (perfect.writes_seen != WRITES)
            fail($sformatf("%0d write pulses, expected %0d", perfect.writes_seen, WRITES));
        for (int n = 0; n < WRITES && n < perfect.writes_seen; n++)
            if (perfect.write_row[n] != write_row(n) || perfect.write_data[n] !== write_word(n))
                fail($sformatf("write %0d went to row %0d with %h", n, perfect.write_row[n], perfect.write_data[n]));

        if (perfect.reads_seen != 2 || perfect.read_row[0] != 14 || perfect.read_row[1] != 2)
            fail("rows 14 and 2 were not read in that order");
        if (!near(perfect.done_at, first + 108 * PERIOD))
            fail($sformatf("done at cycle %0.2f, expected 108", (perfect.done_at - first) / PERIOD));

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
