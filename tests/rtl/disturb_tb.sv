`timescale 1ns/1ps

// One disturb run against the array model. Bit 0 of row 0 reads inverted
// once row 1 has taken FLIP writes, and UNKNOWN makes it read x.
module disturb_case #(
    parameter string NAME    = "perfect",
    parameter bit    DATA    = 1'b0,
    parameter int    FLIP    = -1,
    parameter bit    UNKNOWN = 1'b0,
    parameter int    RIGHT   = 0,
    parameter bit    WRONG   = 1'b0
) (
    input logic clk,
    input logic rst_n
);

    wire [15:0] wwl_sel, rwl_sel, wdata, good;
    wire        boost, wen, hold, pdis, sae, busy, done;
    wire [9:0]  errors;
    wire [5:0]  reads;
    logic [15:0] q;
    logic        data_pin = 1'b0;

    int row1_writes = 0;
    int between = 0;
    int bad_writes = 0;
    int bad_bursts = 0;

    array_model array (
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .wdata (wdata), .wen (wen), .hold (hold),
        .pdis (pdis), .sae (sae), .q (good)
    );

    disturb_top driver (
        .clk (clk), .rst_n (rst_n), .q (q),
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
        .hold (hold), .pdis (pdis), .sae (sae), .busy (busy),
        .errors (errors), .reads (reads), .done (done)
    );

    always @* begin
        q = good;
        q[1] = data_pin;
        if (FLIP >= 0 && row1_writes >= FLIP && rwl_sel[0] === 1'b1)
            q[0] = !good[0];
        if (UNKNOWN && rwl_sel[0] === 1'b1)
            q[0] = 1'bx;
    end

    initial #5 data_pin = DATA;

    // row 0 takes DATA once, row 1 the opposite word, 25 writes between reads
    always @(posedge boost) begin
        if (wwl_sel === 16'h0002 && wdata === {16{!DATA}}) begin
            row1_writes++;
            between++;
        end else if (!(wwl_sel === 16'h0001 && wdata === {16{DATA}} && row1_writes == 0))
            bad_writes++;
    end

    always @(posedge sae) begin
        if (between != 25 || rwl_sel !== 16'h0001)
            bad_bursts++;
        between = 0;
    end

    task automatic report(output int failures);
        failures = 0;
        if (done !== 1'b1 || errors !== 10'(RIGHT) || reads !== {4'd0, DATA, WRONG} || bad_writes || bad_bursts)
            failures++;
        $display("%-28s right = %4d (expected %4d), wrong = %b, stored = %b, bad writes = %0d, bad bursts = %0d%0s",
                 NAME, errors, RIGHT, reads[0], reads[1], bad_writes, bad_bursts, failures ? "  FAIL" : "");
    endtask

endmodule

module disturb_tb;

    localparam real PERIOD = 5.0;

    logic clk = 1'b0;
    logic rst_n;

    always #(PERIOD / 2) clk = !clk;

    // Reads come after every 25 opposite writes, so a flip after 60 writes
    // shows at the third read and one after exactly 25 at the first.
    disturb_case #(.NAME("zero, no flip"), .RIGHT(60)) clean (clk, rst_n);
    disturb_case #(.NAME("zero, flip after 60 writes"), .FLIP(60), .RIGHT(2), .WRONG(1'b1)) zero_flip (clk, rst_n);
    disturb_case #(.NAME("one, flip after 25 writes"), .DATA(1'b1), .FLIP(25), .RIGHT(0), .WRONG(1'b1)) one_flip (clk, rst_n);
    disturb_case #(.NAME("one, flip after 26 writes"), .DATA(1'b1), .FLIP(26), .RIGHT(1), .WRONG(1'b1)) one_late (clk, rst_n);
    disturb_case #(.NAME("one, unknown read"), .DATA(1'b1), .UNKNOWN(1'b1), .RIGHT(0), .WRONG(1'b1)) unknown (clk, rst_n);

    int failed [5];
    int failures = 0;

    initial begin
        rst_n = 1'b0;
        #12.3 rst_n = 1'b1;
        #35000;
        clean.report(failed[0]);
        zero_flip.report(failed[1]);
        one_flip.report(failed[2]);
        one_late.report(failed[3]);
        unknown.report(failed[4]);
        foreach (failed[i])
            failures += failed[i];
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
