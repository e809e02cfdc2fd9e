`timescale 1ns/1ps

// The retention deck has cells in column 0 only, so only that bit of Q is
// compared. READ_ROWS names the rows that every round reads, in row order.
module retention_top #(
    parameter logic [15:0] MASK      = 16'h0001,
    parameter int          ROUNDS    = 5,
    parameter logic [15:0] READ_ROWS = 16'hFFFF
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,
    output logic [15:0] wwl_sel,
    output logic [15:0] rwl_sel,
    output logic        boost,
    output logic [15:0] wdata,
    output logic        wen,
    output logic        hold,
    output logic        pdis,
    output logic        sae,
    output logic        busy,
    output logic [9:0]  errors,
    output logic [5:0]  reads,
    output logic        done
);

    function automatic int count_rows(input logic [15:0] rows);
        int count = 0;
        for (int i = 0; i < 16; i++)
            if (rows[i])
                count++;
        return count;
    endfunction

    localparam int START_CYCLES = 4;
    localparam int IDLE_CYCLES  = 8;
    localparam int PER_ROUND    = count_rows(READ_ROWS);
    localparam int ACCESSES     = 16 + ROUNDS * PER_ROUND;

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
    logic        writing;
    logic        pause;
    logic [3:0]  row;
    logic [15:0] word;

    logic [2:0]  settle = '0;
    logic [3:0]  quiet = '0;
    int          index = 0;
    int          position = 0;
    logic [1:0]  phase = '0;
    logic        check = 1'b0;
    logic [15:0] expected = '0;
    logic [15:0] dout;
    int          in_round = 0;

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

    initial begin
        errors = '0;
        reads  = '0;
        done   = 1'b0;
    end

    // access list: 16 writes, then rounds of the READ_ROWS reads in row order
    assign writing = index < 16;
    assign row     = writing ? 4'(index) : read_row(position);
    assign pause   = !writing && position == 0;
    assign word    = {16{row[3]}};

    wire ready   = settle == START_CYCLES;
    wire pending = ready && index < ACCESSES;
    wire go      = pending && (!pause || quiet == IDLE_CYCLES);

    asaki_ctrl controller (
        .clk         (clk),
        .rst_n       (rst_n),
        .we          (go && writing),
        .re          (go && !writing),
        .addr        (row),
        .din         (word),
        .q           (q),
        .tm_en       (1'b0),
        .tm_stress   (1'b0),
        .wait_cycles (8'd0),
        .wwl_sel     (wwl_sel),
        .rwl_sel     (rwl_sel),
        .boost       (boost),
        .wdata       (wdata),
        .wen         (wen),
        .hold        (hold),
        .pdis        (pdis),
        .sae         (sae),
        .dout        (dout),
        .busy        (busy),
        .tm_done     (),
        .tm_fails    (),
        .tm_first    ()
    );

    // An x or z bit differs from the expected 0 or 1, so a missing Q counts.
    function automatic int unsigned bit_errors(input logic [15:0] got, input logic [15:0] want);
        int unsigned count = 0;
        for (int i = 0; i < 16; i++)
            if (got[i] !== want[i])
                count++;
        return count;
    endfunction

    // start and restart after rst_n
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settle <= '0;
        else if (!ready)
            settle <= settle + 3'd1;
    end

    // idle edges in a row
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            quiet <= '0;
        else if (busy)
            quiet <= '0;
        else if (quiet != IDLE_CYCLES)
            quiet <= quiet + 4'd1;
    end

    // A low rst_n pauses the sequence without rewinding it. The cut access
    // is not repeated, and a read cut before its compare is dropped.
    always_ff @(posedge clk) begin
        if (!ready) begin
            phase <= '0;
            check <= 1'b0;
        end else if (!done) begin
            if (phase != 2'd0)
                phase <= phase + 2'd1;
            else begin
                if (check) begin
                    errors <= errors + 10'(bit_errors(dout & MASK, expected & MASK));
                    if (in_round == PER_ROUND - 1) begin
                        in_round <= 0;
                        reads    <= reads + 6'd1;
                    end else
                        in_round <= in_round + 1;
                end
                check    <= go && !writing;
                expected <= word;
                if (go) begin
                    index <= index + 1;
                    if (!writing)
                        position <= position == PER_ROUND - 1 ? 0 : position + 1;
                    phase <= 2'd1;
                end else if (!pending)
                    done <= 1'b1;
            end
        end
    end

endmodule
