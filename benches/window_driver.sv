`timescale 1ns/1ps

// The window deck has a latch in column 0 only, so only that bit of Q is
// compared.
module window_top #(
    parameter logic [15:0] MASK = 16'h0001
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
    localparam int ACCESSES     = 24;

    // Cycle 0 starts on the fifth rising edge after rst_n rises. The deck
    // pulls rst_n low in cycle 78, which cuts access 19. The sequence does
    // not rewind: access 20 starts on the fifth rising edge after rst_n
    // rises again, that is in cycle c + 5 when rst_n rises in cycle c
    // (cycle 80 without the reset), and the rest follows back to back.
    //
    //   access  operation                    start cycle
    //   0-14    write row 1-15 <- 0x0000     4 * access
    //   15      write row 0 <- 0xFFFF        60
    //   16      write row 0 <- 0x0000        64
    //   17      write row 0 <- 0xAAAA        68
    //   18      write row 2 <- 0xFFFF        72
    //   19      write row 2 <- 0x0000        76
    //   20      write row 3 <- 0xFFFF        c + 5
    //   21      read row 0, expect 0xAAAA    c + 9
    //   22      read row 2, not judged       c + 13
    //   23      read row 3, expect 0xFFFF    c + 17
    //           last compare, done           c + 21
    logic        writing;
    logic        judged;
    logic [3:0]  row;
    logic [15:0] word;

    logic [2:0]  settle = '0;
    logic [4:0]  index = '0;
    logic [1:0]  phase = '0;
    logic        check = 1'b0;
    logic [15:0] expected = '0;
    logic [15:0] compared = '0;
    logic [15:0] dout;

    initial begin
        errors = '0;
        reads  = '0;
        done   = 1'b0;
    end

    // access list
    always_comb
        case (index)
            5'd15:   {writing, judged, row, word} = {1'b1, 1'b0, 4'd0, 16'hFFFF};
            5'd16:   {writing, judged, row, word} = {1'b1, 1'b0, 4'd0, 16'h0000};
            5'd17:   {writing, judged, row, word} = {1'b1, 1'b0, 4'd0, 16'hAAAA};
            5'd18:   {writing, judged, row, word} = {1'b1, 1'b0, 4'd2, 16'hFFFF};
            5'd19:   {writing, judged, row, word} = {1'b1, 1'b0, 4'd2, 16'h0000};
            5'd20:   {writing, judged, row, word} = {1'b1, 1'b0, 4'd3, 16'hFFFF};
            5'd21:   {writing, judged, row, word} = {1'b0, 1'b1, 4'd0, 16'hAAAA};
            5'd22:   {writing, judged, row, word} = {1'b0, 1'b0, 4'd2, 16'h0000};
            5'd23:   {writing, judged, row, word} = {1'b0, 1'b1, 4'd3, 16'hFFFF};
            default: {writing, judged, row, word} = {1'b1, 1'b0, 4'(index + 5'd1), 16'h0000};
        endcase

    wire ready   = settle == START_CYCLES;
    wire pending = ready && index < ACCESSES;

    asaki_ctrl controller (
        .clk         (clk),
        .rst_n       (rst_n),
        .we          (pending && writing),
        .re          (pending && !writing),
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

    // A low rst_n pauses the sequence without rewinding it. The cut access
    // is not repeated, and a read cut before its compare is dropped.
    always_ff @(posedge clk) begin
        if (!ready) begin
            phase <= '0;
            check <= 1'b0;
        end else if (!done) begin
            phase <= phase + 2'd1;
            if (phase == 2'd0) begin
                if (check) begin
                    errors <= errors + 10'(bit_errors(dout & compared, expected & compared));
                    reads  <= reads + 6'd1;
                end
                check    <= pending && !writing;
                expected <= word;
                compared <= judged ? MASK : 16'h0000;
                if (pending)
                    index <= index + 5'd1;
                else
                    done <= 1'b1;
            end
        end
    end

endmodule
