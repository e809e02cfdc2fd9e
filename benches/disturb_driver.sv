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

    logic [2:0]  settle = '0;
    logic        stored = 1'b0;
    logic        started = 1'b0;
    logic [5:0]  burst = '0;
    logic        reading;
    logic [1:0]  phase = '0;
    logic        check = 1'b0;
    logic        wrong = 1'b0;
    logic [9:0]  right = '0;
    logic [15:0] dout;

    // access list: row 0 once, then WRITES opposite writes to row 1 and a read of row 0
    assign reading = started && burst == 6'(WRITES);
    wire [3:0]  row  = started && !reading ? 4'd1 : 4'd0;
    wire [15:0] word = {16{started ? !stored : stored}};

    wire ready = settle == START_CYCLES;
    wire go    = ready && !done;

    assign errors = right;
    assign reads  = {4'd0, stored, wrong};

    asaki_ctrl controller (
        .clk         (clk),
        .rst_n       (rst_n),
        .we          (go && !reading),
        .re          (go && reading),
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

    // start after rst_n, taking the word to store from q[1]
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            settle <= '0;
        else if (!ready) begin
            settle <= settle + 3'd1;
            stored <= q[1] === 1'b1;
        end
    end

    // An x or z bit of Q is a wrong read.
    always_ff @(posedge clk) begin
        if (!ready) begin
            phase <= '0;
            check <= 1'b0;
        end else if (!done) begin
            phase <= phase + 2'd1;
            if (phase == 2'd0) begin
                if (check) begin
                    if (dout[0] !== stored) begin
                        wrong <= 1'b1;
                        done  <= 1'b1;
                    end else begin
                        right <= right + 10'd1;
                        if (right + 10'd1 == 10'(LIMIT))
                            done <= 1'b1;
                    end
                end
                check   <= reading;
                started <= 1'b1;
                burst   <= !started || reading ? '0 : burst + 6'd1;
            end
        end
    end

    initial done = 1'b0;

endmodule
