`timescale 1ns/1ps

// d_cosim takes these ports in declaration order, the inputs as its first
// vector and the outputs as its second, and every bus most significant bit
// first (q15 down to q0). The pattern deck lists its nodes in that order.
// Only the columns set in MASK are compared, so that a deck with fewer
// columns of cells can leave the other Q inputs open.
module pattern_top #(
    parameter logic [15:0] MASK = 16'hFFFF,
    parameter int ACCESSES = 64,
    parameter bit SOLID = 1'b0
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

    logic [2:0]  settle;
    logic        running;
    logic [6:0]  index;
    logic [1:0]  phase;
    logic        check;
    logic [15:0] expected;
    logic [15:0] dout;

    // The plusarg +solid writes 0x0000 and then 0xFFFF in place of the
    // checkerboard. It takes no value because ngspice reads a name=value
    // pair in sim_args as a parameter.
    logic solid;
    initial solid = SOLID || $test$plusargs("solid");

    // access index: [5] inverse pass, [4] read, [3:0] row
    wire        inverse = index[5];
    wire        reading = index[4];
    wire [3:0]  row     = index[3:0];
    wire [15:0] word    = solid ? {16{inverse}} : (row[0] ^ inverse) ? 16'h5555 : 16'hAAAA;
    wire        pending = running && index < ACCESSES;

    asaki_ctrl controller (
        .clk         (clk),
        .rst_n       (rst_n),
        .we          (pending && !reading),
        .re          (pending && reading),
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

    wire [10:0] total = errors + bit_errors(dout & MASK, expected & MASK);

    // Accesses run back to back, so an accepting edge comes every fourth
    // cycle. DOUT of a read is compared on the next one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle   <= 3'd0;
            running  <= 1'b0;
            index    <= 7'd0;
            phase    <= 2'd0;
            check    <= 1'b0;
            expected <= 16'd0;
            errors   <= 10'd0;
            reads    <= 6'd0;
            done     <= 1'b0;
        end else if (!running) begin
            settle  <= settle + 3'd1;
            running <= settle == START_CYCLES - 1;
        end else if (!done) begin
            phase <= phase + 2'd1;
            if (phase == 2'd0) begin
                if (check) begin
                    errors <= total > 11'd1023 ? 10'd1023 : total[9:0];
                    reads  <= reads + 6'd1;
                end
                check    <= pending && reading;
                expected <= word;
                if (pending)
                    index <= index + 7'd1;
                else
                    done <= 1'b1;
            end
        end
    end

endmodule
