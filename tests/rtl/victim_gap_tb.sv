`timescale 1ns/1ps

module victim_gap_tb;

    localparam real     PERIOD  = 5.0;
    localparam realtime RELEASE = 12.3;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    // Row 14 is read once, holding 0x0000, and every column is compared, so
    // one bit stuck at one is one error and a lost read is sixteen.
    bench_case #(.TOP("vicgap"), .NAME("perfect"), .READS(1)) perfect (clk, rst_n);
    bench_case #(.TOP("vicgap"), .NAME("column 9 stuck at one"), .STUCK_ONE(16'h0200), .ERRORS(1), .READS(1)) stuck_one (clk, rst_n);
    bench_case #(.TOP("vicgap"), .NAME("column 9 stuck at zero"), .STUCK_ZERO(16'h0200), .ERRORS(0), .READS(1)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("vicgap"), .NAME("columns 0 to 7 unknown"), .UNKNOWN(16'h00FF), .ERRORS(8), .READS(1)) unknown (clk, rst_n);
    bench_case #(.TOP("vicgap"), .NAME("no array"), .FLOAT(16'hFFFF), .ERRORS(16), .READS(1)) no_array (clk, rst_n);
    bench_case #(.TOP("vicgap"), .NAME("row 14 lost"), .LOST_ROW(14), .ERRORS(16), .READS(1)) lost (clk, rst_n);

    int failed [6];
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    function automatic bit near(input realtime time_a, input realtime time_b);
        return time_a - time_b < 0.001 && time_b - time_a < 0.001;
    endfunction

    // six writes, then the read of row 14; the fourth write starts 20 idle cycles after the third ends
    localparam int WRITES = 6;
    localparam int GAP = 20;

    function automatic int write_row(input int n);
        int rows [6] = '{13, 14, 15, 14, 13, 15};
        return rows[n];
    endfunction

    function automatic logic [15:0] write_word(input int n);
        logic [5:0] ones = 6'b110010;
        return {16{ones[n]}};
    endfunction

    function automatic int start_cycle(input int n);
        return n < 3 ? 4 * n : 4 * n + GAP;
    endfunction

    realtime first;
    bit      write;

    initial begin
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        @(negedge perfect.hold);
        first = $realtime;

        // 203 cycles after the first rising edge past rst_n (17.5 ns): the engine's start, then 1 us in hold
        if (!near(first, 17.5 + 203 * PERIOD))
            fail($sformatf("first write at %0.2f ns, expected 1032.50", first));
        #(60 * PERIOD);

        if (perfect.starts != 7)
            fail($sformatf("%0d accesses started, expected 7", perfect.starts));
        for (int n = 0; n < 7 && n < perfect.starts; n++) begin
            write = n != 6;
            if (!near(perfect.start_at[n], first + start_cycle(n) * PERIOD) || perfect.start_write[n] != write)
                fail($sformatf("access %0d started at cycle %0.2f", n, (perfect.start_at[n] - first) / PERIOD));
        end

        if (perfect.writes_seen != WRITES)
            fail($sformatf("%0d write pulses, expected %0d", perfect.writes_seen, WRITES));
        for (int n = 0; n < WRITES && n < perfect.writes_seen; n++)
            if (perfect.write_row[n] != write_row(n) || perfect.write_data[n] !== write_word(n))
                fail($sformatf("write %0d went to row %0d with %h", n, perfect.write_row[n], perfect.write_data[n]));

        if (perfect.reads_seen != 1 || perfect.read_row[0] != 14)
            fail("row 14 was not read alone");
        if (!near(perfect.done_at, first + 48 * PERIOD))
            fail($sformatf("done at cycle %0.2f, expected 48", (perfect.done_at - first) / PERIOD));

        perfect.report(failed[0]);
        stuck_one.report(failed[1]);
        stuck_zero.report(failed[2]);
        unknown.report(failed[3]);
        no_array.report(failed[4]);
        lost.report(failed[5]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
