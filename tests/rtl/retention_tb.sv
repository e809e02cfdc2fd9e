`timescale 1ns/1ps

module retention_tb;

    localparam real PERIOD      = 5.0;
    localparam int  WRITE_EDGES = 69;
    localparam int  ROUND_EDGES = 73;
    localparam int  ROUNDS      = 5;

    logic clk = 1'b0;
    logic rst_n;

    // Rows 0-7 hold zeros and rows 8-15 ones, and each of the 5 rounds reads
    // every row, so a stuck bit is wrong in 40 reads. The deck has cells in
    // column 0 only, and the faults in other columns must count nothing.
    // reads counts finished rounds.
    bench_case #(.TOP("retain"), .NAME("perfect"), .READS(5)) perfect (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 0 stuck at one"), .STUCK_ONE(16'h0001), .ERRORS(40), .READS(5)) stuck_one (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 0 stuck at zero"), .STUCK_ZERO(16'h0001), .ERRORS(40), .READS(5)) stuck_zero (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 0 unknown"), .UNKNOWN(16'h0001), .ERRORS(80), .READS(5)) unknown (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 0 floating"), .FLOAT(16'h0001), .ERRORS(80), .READS(5)) floating (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("row 6 lost"), .LOST_ROW(6), .ERRORS(5), .READS(5)) lost (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("column 5 stuck at one"), .STUCK_ONE(16'h0020), .READS(5)) open_one (clk, rst_n);
    bench_case #(.TOP("retain"), .NAME("columns 1-15 floating"), .FLOAT(16'hFFFE), .READS(5)) open_rest (clk, rst_n);

    int failed [8];
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    // Burst b starts when the clock restarts, and its edge n comes n - 0.5
    // periods later.
    realtime burst_start [ROUNDS + 1];
    int      extra [ROUNDS + 1] = '{0, 0, 0, 0, 0, 0};
    logic    reset_hold;

    task automatic pulses(input int edges);
        repeat (edges) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    task automatic locate(input realtime at, output int burst, output int edge_number);
        burst = 0;
        for (int b = 1; b <= ROUNDS; b++)
            if (at >= burst_start[b])
                burst = b;
        edge_number = int'((at - burst_start[burst]) / PERIOD + 0.5);
    endtask

    task automatic stopped(input int burst);
        if (perfect.busy !== 1'b0)
            fail($sformatf("busy is high where burst %0d stops", burst));
    endtask

    int burst, edge_number, shift, want_burst, want_edge;

    // access log of the fault-free case; bench_case keeps only 64 entries
    localparam int LOG = 128;

    realtime     start_at [LOG];
    bit          start_write [LOG];
    int          starts = 0;
    int          write_row [LOG];
    logic [15:0] write_data [LOG];
    int          writes_seen = 0;
    int          read_row [LOG];
    int          reads_seen = 0;

    function automatic int row_of(input logic [15:0] lines);
        for (int r = 0; r < 16; r++)
            if (lines === 16'd1 << r)
                return r;
        return -1;
    endfunction

    always @(negedge perfect.hold)
        if (starts < LOG) begin
            start_at[starts] = $realtime;
            start_write[starts] = 1'b1;
            starts++;
        end

    always @(negedge perfect.pdis)
        if (starts < LOG) begin
            start_at[starts] = $realtime;
            start_write[starts] = 1'b0;
            starts++;
        end

    always @(posedge perfect.boost)
        if (writes_seen < LOG) begin
            write_row[writes_seen] = row_of(perfect.wwl_sel);
            write_data[writes_seen] = perfect.wdata;
            writes_seen++;
        end

    always @(posedge perfect.sae)
        if (reads_seen < LOG) begin
            read_row[reads_seen] = row_of(perfect.rwl_sel);
            reads_seen++;
        end

    initial begin
        reset_hold = $test$plusargs("reset_hold");
        if ($test$plusargs("extra"))
            extra = '{3, 2, 3, 0, 0, 0};
        if (reset_hold)
            extra = '{8, 8, 8, 8, 8, 8};

        // edges while in reset do not count
        rst_n = 1'b0;
        pulses(3);
        #10 rst_n = 1'b1;
        #2;

        burst_start[0] = $realtime;
        pulses(WRITE_EDGES + extra[0]);
        stopped(0);

        // log-spaced holds from 0.2 to 3.2 us
        for (int k = 0; k < ROUNDS; k++) begin
            if (reset_hold)
                #50 rst_n = 1'b0;
            #(200.0 * (1 << k));
            rst_n = 1'b1;
            #2;
            burst_start[k + 1] = $realtime;
            pulses(ROUND_EDGES + extra[k + 1]);
            stopped(k + 1);
        end
        #10;

        if (writes_seen != 16 || reads_seen != 16 * ROUNDS || starts != 16 * (ROUNDS + 1))
            fail($sformatf("%0d writes, %0d reads and %0d accepts, expected 16, %0d and %0d",
                           writes_seen, reads_seen, starts, 16 * ROUNDS, 16 * (ROUNDS + 1)));

        for (int n = 0; n < 16 && n < writes_seen; n++)
            if (write_row[n] != n || write_data[n] !== {16{n >= 8}})
                fail($sformatf("write %0d went to row %0d with %h", n, write_row[n], write_data[n]));

        // Without rst_n over the stops, the extra edges of the earlier
        // bursts move each round earlier.
        shift = 0;
        for (int n = 0; n < 16 * (ROUNDS + 1) && n < starts; n++) begin
            locate(start_at[n], burst, edge_number);
            if (n < 16) begin
                want_burst = 0;
                want_edge = 5 + 4 * n;
            end else begin
                want_burst = (n - 16) / 16 + 1;
                shift = reset_hold ? 0 : shift + (n % 16 == 0 ? extra[want_burst - 1] : 0);
                want_edge = 9 + 4 * (n % 16) - shift;
            end
            if (burst != want_burst || edge_number != want_edge || start_write[n] != (n < 16))
                fail($sformatf("access %0d started on edge %0d of burst %0d, expected edge %0d of burst %0d",
                               n, edge_number, burst, want_edge, want_burst));
        end

        for (int n = 0; n < 16 * ROUNDS && n < reads_seen; n++)
            if (read_row[n] != n % 16)
                fail($sformatf("read %0d came from row %0d", n, read_row[n]));

        locate(perfect.done_at, burst, edge_number);
        if (burst != ROUNDS || edge_number != ROUND_EDGES - shift)
            fail($sformatf("done on edge %0d of burst %0d, expected edge %0d of burst %0d", edge_number, burst,
                           ROUND_EDGES - shift, ROUNDS));

        $display("retention: %0s, extra edges %0d %0d %0d %0d %0d",
                 reset_hold ? "rst_n low over every stop" : "clock stops only",
                 extra[0], extra[1], extra[2], extra[3], extra[4]);
        perfect.report(failed[0]);
        stuck_one.report(failed[1]);
        stuck_zero.report(failed[2]);
        unknown.report(failed[3]);
        floating.report(failed[4]);
        lost.report(failed[5]);
        open_one.report(failed[6]);
        open_rest.report(failed[7]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Two cells a round, as the long-hold runs read them: the zero of row 5 and
// the one of row 8, each round a burst of 17 edges.
module retention_pair_tb;

    localparam real         PERIOD      = 5.0;
    localparam int          WRITE_EDGES = 69;
    localparam int          ROUNDS      = 3;
    localparam int          ROUND_EDGES = 17;
    localparam logic [15:0] ROWS        = 16'h0120;

    logic clk = 1'b0;
    logic rst_n;
    int   failures = 0;

    wire [15:0] wwl_sel [2], rwl_sel [2], wdata [2], good [2];
    wire        boost [2], wen [2], hold [2], pdis [2], sae [2], busy [2], done [2];
    wire [9:0]  errors [2];
    wire [5:0]  reads [2];
    logic [15:0] q [2];

    // case 0 reads the array as it is, case 1 with column 0 stuck at one
    for (genvar c = 0; c < 2; c++) begin : cases
        array_model array (
            .wwl_sel (wwl_sel[c]), .rwl_sel (rwl_sel[c]), .wdata (wdata[c]), .wen (wen[c]), .hold (hold[c]),
            .pdis (pdis[c]), .sae (sae[c]), .q (good[c])
        );
        assign q[c] = c == 1 ? good[c] | 16'h0001 : good[c];
        retention_top #(.ROUNDS(ROUNDS), .READ_ROWS(ROWS)) driver (
            .clk (clk), .rst_n (rst_n), .q (q[c]),
            .wwl_sel (wwl_sel[c]), .rwl_sel (rwl_sel[c]), .boost (boost[c]), .wdata (wdata[c]), .wen (wen[c]),
            .hold (hold[c]), .pdis (pdis[c]), .sae (sae[c]), .busy (busy[c]),
            .errors (errors[c]), .reads (reads[c]), .done (done[c])
        );
    end

    int read_row [16];
    int reads_seen = 0;

    always @(posedge sae[0])
        if (reads_seen < 16) begin
            read_row[reads_seen] = -1;
            for (int r = 0; r < 16; r++)
                if (rwl_sel[0] === 16'd1 << r)
                    read_row[reads_seen] = r;
            reads_seen++;
        end

    task automatic pulses(input int edges);
        repeat (edges) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
    endtask

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    initial begin
        rst_n = 1'b0;
        pulses(3);
        #10 rst_n = 1'b1;
        #2;
        pulses(WRITE_EDGES);
        for (int k = 0; k < ROUNDS; k++) begin
            #(300.0 * (k + 1));
            pulses(ROUND_EDGES);
            if (busy[0] !== 1'b0)
                fail($sformatf("busy is high where round %0d stops", k));
        end
        #10;

        if (reads_seen != 2 * ROUNDS)
            fail($sformatf("%0d reads, expected %0d", reads_seen, 2 * ROUNDS));
        for (int n = 0; n < reads_seen; n++)
            if (read_row[n] != (n % 2 == 0 ? 5 : 8))
                fail($sformatf("read %0d came from row %0d", n, read_row[n]));
        if (done[0] !== 1'b1 || reads[0] !== 6'(ROUNDS) || errors[0] !== 10'd0)
            fail($sformatf("fault-free: errors %0d, reads %0d, done %b", errors[0], reads[0], done[0]));
        if (done[1] !== 1'b1 || reads[1] !== 6'(ROUNDS) || errors[1] !== 10'(ROUNDS))
            fail($sformatf("column 0 stuck at one: errors %0d, expected %0d", errors[1], ROUNDS));
        $display("retention pair: rows 5 and 8, %0d rounds of %0d edges", ROUNDS, ROUND_EDGES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
