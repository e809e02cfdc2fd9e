`timescale 1ns/1ps

// Row 0 is written once with the word on q[1] and row 1 then gets the
// opposite word back to back, with a read of row 0 after every WRITES of
// them. The deck ties q[1] to its data level, because the column has cells
// in column 0 only and leaves the other Q inputs free.
//
// The bridge file has fixed names, so the results use them: errors counts
// the reads of row 0 that came back right before the first wrong one,
// reads[0] is high once a read came back wrong, reads[1] is the word that
// was stored, and done rises after the first wrong read or after LIMIT
// right ones.
module disturb_top #(
    parameter int WRITES = 25,
    parameter int LIMIT  = 60
) (
`include "bench_ports.svh"
);

    int          index;
    logic        ready;
    logic        compare;
    logic [4:0]  read_errors;
    logic        stored = 1'b0;
    logic        wrong = 1'b0;
    logic [9:0]  right = '0;

    // access list: row 0 once, then WRITES opposite writes to row 1 and a read of row 0
    wire        started = index > 0;
    wire        reading = started && (index - 1) % (WRITES + 1) == WRITES;
    wire [3:0]  row     = started && !reading ? 4'd1 : 4'd0;
    wire [15:0] word    = {16{started && !reading ? !stored : stored}};
    wire        go      = ready && !done;

    access_engine engine (
        .clk, .rst_n, .q, .pending (go), .go, .writing (!reading), .row, .word, .compared (16'h0001),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .ready, .index, .compare, .read_errors, .errors (), .compares (), .finished (),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy,
        .tm_done (), .tm_fails (), .tm_first ()
    );

    assign errors = right;
    assign reads  = {4'd0, stored, wrong};

    // word to store, taken from q[1] before the first access
    always_ff @(posedge clk)
        if (rst_n && !ready)
            stored <= q[1] === 1'b1;

    initial done = 1'b0;

    // An x or z bit of Q is a wrong read.
    always_ff @(posedge clk)
        if (compare && !done) begin
            if (read_errors != 5'd0) begin
                wrong <= 1'b1;
                done  <= 1'b1;
            end else begin
                right <= right + 10'd1;
                if (right + 10'd1 == 10'(LIMIT))
                    done <= 1'b1;
            end
        end

endmodule
