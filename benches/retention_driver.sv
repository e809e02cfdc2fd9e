`timescale 1ns/1ps

module retention_top #(
    parameter logic [15:0] MASK = 16'hFFFF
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

    localparam int START_CYCLES = 4;
    localparam int IDLE_CYCLES  = 8;
    localparam int ACCESSES     = 32;

    // The deck gates the clock in bursts and stops it only while busy is
    // low. Edges are counted from the first rising edge after rst_n rises
    // (write burst) or after the clock restarts (pair burst). At least one
    // rising edge must come while rst_n is low before the write burst,
    // because d_cosim gives no falling edge to an input that is low from
    // time 0 and the controller then never leaves x.
    //
    //   burst        edges  accesses
    //   writes       69     write row n at edge 5 + 4n, rows 0-7 <- 0x0000
    //                       and rows 8-15 <- 0xFFFF, busy low from edge 69
    //   pair k       17     read row k at edge 9 and row 8 + k at edge 13,
    //                       SAE on at edges 11 and 15, busy low from edge 17
    //
    // With a free-running clock and cycles counted from the first write,
    // write n starts in cycle 4n, read row k in cycle 73 + 17k, read row
    // 8 + k in cycle 77 + 17k, and done rises in cycle 200.
    //
    // A pair waits for 8 rising edges in a row with busy low, because the
    // driver cannot tell a stopped clock from a running one. Extra edges at
    // the end of a burst count toward that wait and move the next pair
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
    logic [5:0]  index = '0;
    logic [1:0]  phase = '0;
    logic        check = 1'b0;
    logic [15:0] expected = '0;
    logic [15:0] dout;

    initial begin
        errors = '0;
        reads  = '0;
        done   = 1'b0;
    end

    // access list: 16 writes, then 8 pairs of reads
    assign writing = index < 6'd16;
    assign pause   = !writing && !index[0];
    assign row     = writing ? index[3:0] : {index[0], index[3:1]};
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
                    reads  <= reads + 6'd1;
                end
                check    <= go && !writing;
                expected <= word;
                if (go) begin
                    index <= index + 6'd1;
                    phase <= 2'd1;
                end else if (!pending)
                    done <= 1'b1;
            end
        end
    end

endmodule
