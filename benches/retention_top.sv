`timescale 1ns/1ps

// The retention deck has cells in column 0 only, so only that bit of Q is
// compared. READ_ROWS names the rows that every round reads, in row order.
module retention_top #(
    parameter logic [15:0] MASK      = 16'h0001,
    parameter int          ROUNDS    = 5,
    parameter logic [15:0] READ_ROWS = 16'hFFFF
) (
`include "bench_ports.svh"
);

    localparam int IDLE_CYCLES = 8;
    localparam int PER_ROUND   = $countones(READ_ROWS);
    localparam int ACCESSES    = 16 + ROUNDS * PER_ROUND;

    // The deck gates the clock in bursts and stops it only while busy is
    // low. Edges are counted from the first rising edge after rst_n rises
    // (write burst) or after the clock restarts (read round). At least one
    // rising edge must come while rst_n is low before the write burst,
    // because d_cosim gives no falling edge to an input that is low from
    // time 0 and the controller then never leaves x.
    //
    //   burst        edges      accesses
    //   writes       69         write row n at edge 5 + 4n, rows 0-7 <- 0x0000
    //                           and rows 8-15 <- 0xFFFF, busy low from edge 69
    //   round k      9 + 4m     the m rows of READ_ROWS, read p at edge 9 + 4p,
    //                           SAE on at edge 11 + 4p, busy low from edge 9 + 4m
    //
    // The reads output counts finished rounds, since the bridge carries six
    // bits and a run has more than 63 reads. A run has at most 63 rounds.
    //
    // A round waits for 8 rising edges in a row with busy low, because the
    // driver cannot tell a stopped clock from a running one. Extra edges at
    // the end of a burst count toward that wait and move the next round
    // earlier by as many edges, and the shifts add up from burst to burst.
    // The whole run may therefore carry at most 8 extra edges, unless rst_n
    // is held low over every stop. That restarts the count, and then every
    // burst may end with up to 8 extra edges.
    int          index;
    int          compares;
    logic        ready;
    int          position;
    logic [3:0]  quiet = '0;

    // row of the n-th set bit of READ_ROWS
    function automatic logic [3:0] read_row(input int n);
        int seen = 0;
        for (int i = 0; i < 16; i++)
            if (READ_ROWS[i]) begin
                if (seen == n)
                    return 4'(i);
                seen++;
            end
        return 4'd0;
    endfunction

    initial
        if (ROUNDS < 1 || ROUNDS > 63 || PER_ROUND == 0)
            $fatal(1, "retention_top reads 1 to 63 rounds of at least one row");

    // access list: 16 writes, then rounds of the READ_ROWS reads in row order
    wire        writing  = index < 16;
    assign      position = writing ? 0 : (index - 16) % PER_ROUND;
    wire [3:0]  row      = writing ? 4'(index) : read_row(position);
    wire        pause    = !writing && position == 0;
    wire [15:0] word     = {16{row[3]}};
    wire        pending  = ready && index < ACCESSES;
    wire        go       = pending && (!pause || quiet == IDLE_CYCLES);

    access_engine engine (
        .clk, .rst_n, .q, .pending, .go, .writing, .row, .word, .compared (MASK),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .ready, .index, .compare (), .read_errors (), .errors, .compares, .finished (done),
        .wwl_sel, .rwl_sel, .boost, .wdata, .wen, .hold, .pdis, .sae, .busy,
        .tm_done (), .tm_fails (), .tm_first ()
    );

    assign reads = 6'(compares / PER_ROUND);

    // idle edges in a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else if (busy)
            quiet <= '0;
        else if (quiet != IDLE_CYCLES)
            quiet <= quiet + 4'd1;
    end

endmodule
