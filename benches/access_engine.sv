`timescale 1ns/1ps

// Runs a bench top's access list through the controller. The top gives the
// access at index combinationally; the engine starts it on an edge where go
// is high and phase is 0, and compares the read's DOUT on the edge that
// starts the next access (compare high), counting the bits that differ in
// errors. Accesses run back to back while go stays high.
module access_engine #(
    parameter int START_CYCLES = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] q,

    // access at index
    input  logic        pending,
    input  logic        go,
    input  logic        writing,
    input  logic [3:0]  row,
    input  logic [15:0] word,
    input  logic [15:0] compared,

    input  logic        tm_en,
    input  logic        tm_stress,
    input  logic [7:0]  wait_cycles,

    output logic        ready,
    output int          index,
    output logic        compare,
    output logic [4:0]  read_errors,
    output logic [9:0]  errors,
    output int          compares,
    output logic        finished,

    output logic [15:0] wwl_sel,
    output logic [15:0] rwl_sel,
    output logic        boost,
    output logic [15:0] wdata,
    output logic        wen,
    output logic        hold,
    output logic        pdis,
    output logic        sae,
    output logic        busy,
    output logic        tm_done,
    output logic [8:0]  tm_fails,
    output logic [7:0]  tm_first
);

    logic [2:0]  settle = '0;
    logic [1:0]  phase = '0;
    logic        check = 1'b0;
    logic [15:0] expected = '0;
    logic [15:0] mask = '0;
    logic [15:0] dout;

    initial begin
        index    = 0;
        errors   = '0;
        compares = 0;
        finished = 1'b0;
    end

    asaki_ctrl controller (
        .clk         (clk),
        .rst_n       (rst_n),
        .we          (go && writing),
        .re          (go && !writing),
        .addr        (row),
        .din         (word),
        .q           (q),
        .tm_en       (tm_en),
        .tm_stress   (tm_stress),
        .wait_cycles (wait_cycles),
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
        .tm_done     (tm_done),
        .tm_fails    (tm_fails),
        .tm_first    (tm_first)
    );

    // An x or z bit differs from the expected 0 or 1, so a missing Q counts.
    function automatic logic [4:0] bit_errors(input logic [15:0] got, input logic [15:0] want);
        logic [4:0] count = '0;
        for (int i = 0; i < 16; i++)
            if (got[i] !== want[i])
                count++;
        return count;
    endfunction

    assign ready       = settle == START_CYCLES;
    assign compare     = ready && !finished && phase == 2'd0 && check;
    assign read_errors = bit_errors(dout & mask, expected & mask);

    // start and restart after rst_n
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settle <= '0;
        else if (!ready)
            settle <= settle + 3'd1;
    end

    // A low rst_n pauses the sequence without rewinding it. The cut access
    // is not repeated, and a read cut before its compare is dropped.
    always_ff @(posedge clk) begin
        if (!ready) begin
            phase <= '0;
            check <= 1'b0;
        end else if (!finished) begin
            if (phase != 2'd0)
                phase <= phase + 2'd1;
            else begin
                if (check) begin
                    errors   <= errors + 10'(read_errors);
                    compares <= compares + 1;
                end
                check    <= go && !writing;
                expected <= word;
                mask     <= compared;
                if (go) begin
                    index <= index + 1;
                    phase <= 2'd1;
                end else if (!pending)
                    finished <= 1'b1;
            end
        end
    end

endmodule
