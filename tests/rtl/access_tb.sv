`timescale 1ns/1ps

module access_tb;

    localparam real     PERIOD  = 5.0;
    localparam realtime RELEASE = 12.3;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    // Row 0 is read holding 0x0000, 0xFFFF and 0x0000, so a bit stuck at
    // one is wrong in two reads and a bit stuck at zero in one. The deck has
    // cells in column 0 only, so faults in the open columns count nothing.
    bench_case #(.TOP("access"), .NAME("perfect"), .READS(3)) perfect (clk, rst_n);
    bench_case #(.TOP("access"), .NAME("column 0 stuck at one"), .STUCK_ONE(16'h0001), .ERRORS(2), .READS(3)) stuck_one (clk, rst_n);
    bench_case #(.TOP("access"), .NAME("column 0 stuck at zero"), .STUCK_ZERO(16'h0001), .ERRORS(1), .READS(3)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("access"), .NAME("column 0 unknown"), .UNKNOWN(16'h0001), .ERRORS(3), .READS(3)) unknown (clk, rst_n);
    bench_case #(.TOP("access"), .NAME("open columns floating"), .FLOAT(16'hFFFE), .ERRORS(0), .READS(3)) floating (clk, rst_n);
    bench_case #(.TOP("access"), .NAME("no array"), .FLOAT(16'hFFFF), .ERRORS(3), .READS(3)) no_array (clk, rst_n);

    int failed [6];
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    function automatic bit near(input realtime time_a, input realtime time_b);
        return time_a - time_b < 0.001 && time_b - time_a < 0.001;
    endfunction

    realtime first;
    bit      write;
    int      row;

    initial begin
        rst_n = 1'b0;
        #(RELEASE) rst_n = 1'b1;
        @(negedge perfect.hold);
        first = $realtime;
        #(90 * PERIOD);

        if (perfect.starts != 21)
            fail($sformatf("%0d accesses started, expected 21", perfect.starts));
        for (int n = 0; n < 21 && n < perfect.starts; n++) begin
            write = n != 16 && n != 18 && n != 20;
            if (!near(perfect.start_at[n], first + 4 * n * PERIOD) || perfect.start_write[n] != write)
                fail($sformatf("access %0d started at cycle %0.2f", n, (perfect.start_at[n] - first) / PERIOD));
        end

        if (perfect.writes_seen != 18)
            fail($sformatf("%0d write pulses, expected 18", perfect.writes_seen));
        for (int n = 0; n < 18 && n < perfect.writes_seen; n++) begin
            row = n < 15 ? n + 1 : 0;
            if (perfect.write_row[n] != row || perfect.write_data[n] !== (n == 16 ? 16'hFFFF : 16'h0000))
                fail($sformatf("write %0d went to row %0d with %h", n, perfect.write_row[n], perfect.write_data[n]));
        end

        if (perfect.reads_seen != 3 || perfect.read_row[0] != 0 || perfect.read_row[1] != 0 || perfect.read_row[2] != 0)
            fail("row 0 was not read three times");
        if (!near(perfect.done_at, first + 84 * PERIOD))
            fail($sformatf("done at cycle %0.2f, expected 84", (perfect.done_at - first) / PERIOD));

        perfect.report(failed[0]);
        stuck_one.report(failed[1]);
        stuck_zero.report(failed[2]);
        unknown.report(failed[3]);
        floating.report(failed[4]);
        no_array.report(failed[5]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
