`timescale 1ns/1ps

module bench_case #(
    parameter string       TOP        = "window",
    parameter string       NAME       = "perfect",
    parameter logic [15:0] STUCK_ONE  = '0,
    parameter logic [15:0] STUCK_ZERO = '0,
    parameter logic [15:0] FLOAT      = '0,
    parameter logic [15:0] UNKNOWN    = '0,
    parameter int          LOST_ROW   = -1,
    parameter int          ERRORS     = 0,
    parameter int          READS      = 0
) (
    input logic clk,
    input logic rst_n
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

    // Fault between the array and the driver. LOST_ROW makes every bit x
    // while that row is read.
    always @* begin
        q = good;
        if (LOST_ROW >= 0 && rwl_sel[LOST_ROW & 15] === 1'b1)
            q = 'x;
        for (int i = 0; i < 16; i++) begin
            if (STUCK_ONE[i]) q[i] = 1'b1;
            if (STUCK_ZERO[i]) q[i] = 1'b0;
            if (FLOAT[i]) q[i] = 1'bz;
            if (UNKNOWN[i]) q[i] = 1'bx;
        end
    end

    // Icarus 13 aborts when it compares string parameters of unlike
    // length, so every bench name has six letters.
    if (TOP == "column") begin : bench
        pattern_top #(.MASK(16'h0001)) driver (
            .clk (clk), .rst_n (rst_n), .q (q),
            .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
            .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
            .errors (errors), .reads (reads), .done (done)
        );
    end else if (TOP == "window") begin : bench
        window_top driver (
            .clk (clk), .rst_n (rst_n), .q (q),
            .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
            .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
            .errors (errors), .reads (reads), .done (done)
        );
    end else if (TOP == "retain") begin : bench
        retention_top driver (
            .clk (clk), .rst_n (rst_n), .q (q),
            .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
            .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
            .errors (errors), .reads (reads), .done (done)
        );
    end else if (TOP == "victim") begin : bench
        victim_top #(.MASK(16'h0001)) driver (
            .clk (clk), .rst_n (rst_n), .q (q),
            .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
            .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
            .errors (errors), .reads (reads), .done (done)
        );
    end else if (TOP == "vicgap") begin : bench
        victim_gap_top driver (
            .clk (clk), .rst_n (rst_n), .q (q),
            .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
            .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
            .errors (errors), .reads (reads), .done (done)
        );
    end else if (TOP == "access") begin : bench
        access_top #(.MASK(16'h0001)) driver (
            .clk (clk), .rst_n (rst_n), .q (q),
            .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
            .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
            .errors (errors), .reads (reads), .done (done)
        );
    end

    function automatic int row_of(input logic [15:0] lines);
        for (int r = 0; r < 16; r++)
            if (lines === 16'd1 << r)
                return r;
        return -1;
    endfunction

    // access log from the array side
    localparam int LOG = 64;

    realtime start_at [LOG];
    bit      start_write [LOG];
    int      starts = 0;
    int      write_row [LOG];
    logic [15:0] write_data [LOG];
    int      writes_seen = 0;
    int      read_row [LOG];
    int      reads_seen = 0;
    realtime done_at = -1.0;

    // HOLD falls only on an accepted write and PDIS only on an accepted read.
    always @(negedge hold)
        if (starts < LOG) begin
            start_at[starts] = $realtime;
            start_write[starts] = 1'b1;
            starts++;
        end

    always @(negedge pdis)
        if (starts < LOG) begin
            start_at[starts] = $realtime;
            start_write[starts] = 1'b0;
            starts++;
        end

    always @(posedge boost)
        if (writes_seen < LOG) begin
            write_row[writes_seen] = row_of(wwl_sel);
            write_data[writes_seen] = wdata;
            writes_seen++;
        end

    always @(posedge sae)
        if (reads_seen < LOG) begin
            read_row[reads_seen] = row_of(rwl_sel);
            reads_seen++;
        end

    always @(posedge done) done_at = $realtime;

    task automatic report(output int failures);
        failures = 0;
        if (done !== 1'b1 || reads !== 6'(READS) || errors !== 10'(ERRORS))
            failures++;
        $display("%-34s errors = %4d (expected %4d), reads = %0d (expected %0d), done = %b%0s",
                 NAME, errors, ERRORS, reads, READS, done, failures ? "  FAIL" : "");
    endtask

endmodule
