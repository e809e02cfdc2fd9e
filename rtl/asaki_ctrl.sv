`timescale 1ns/1ps

module asaki_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic        re,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [15:0] q,
    input  logic        tm_en,
    input  logic        tm_stress,
    input  logic [7:0]  wait_cycles,
    output logic [15:0] wwl_sel,
    output logic [15:0] rwl_sel,
    output logic        boost,
    output logic [15:0] wdata,
    output logic        wen,
    output logic        hold,
    output logic        pdis,
    output logic        sae,
    output logic [15:0] dout,
    output logic        busy,
    output logic        tm_done,
    output logic [8:0]  tm_fails,
    output logic [7:0]  tm_first
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [1:0] cycle;
    logic       writing;
    logic [3:0] row;
    logic       write_open;
    logic       wwl_on;
    logic       rwl_on;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // A request is taken when idle or on the edge that ends cycle 3, and a
    // write wins when WE and RE are both high. Requests in cycles 0 to 2 are
    // dropped, not queued.
    wire last   = busy && cycle == 2'd3;
    wire accept = (!busy || last) && (we || re);

    // access sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            busy    <= 1'b0;
            cycle   <= 2'd0;
            writing <= 1'b0;
            row     <= 4'd0;
            wdata   <= 16'd0;
        end else if (accept) begin
            busy    <= 1'b1;
            cycle   <= 2'd0;
            writing <= we;
            row     <= addr;
            if (we)
                wdata <= din;
        end else if (busy) begin
            busy  <= !last;
            cycle <= cycle + 2'd1;
        end
    end

    // array controls on the rising edge
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            write_open <= 1'b0;
            wwl_on     <= 1'b0;
            rwl_on     <= 1'b0;
            boost      <= 1'b0;
            sae        <= 1'b0;
            pdis       <= 1'b1;
            dout       <= 16'd0;
        end else begin
            write_open <= accept && we;
            if (accept && !we)
                pdis <= 1'b0;
            if (busy) begin
                case (cycle)
                    2'd0: begin
                        wwl_on <= writing;
                        rwl_on <= !writing;
                    end
                    2'd1: begin
                        boost <= writing;
                        sae   <= !writing;
                    end
                    2'd2: begin
                        wwl_on <= 1'b0;
                        rwl_on <= 1'b0;
                        boost  <= 1'b0;
                        sae    <= 1'b0;
                        if (!writing) begin
                            pdis <= 1'b1;
                            dout <= q;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    // write driver enable on the falling edge
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            wen <= 1'b0;
        else
            wen <= busy && writing && cycle != 2'd3;
    end

    // HOLD opens on the rising edge of write cycle 0 and closes with WEN on
    // the falling edge of cycle 3. The two terms never change on the same
    // edge, so the gate cannot glitch, and HOLD can never be on while WEN is.
    assign hold = !(write_open || wen);

    // The row register changes only on an accepting edge, a full cycle after
    // the word line enables have dropped, so the decode cannot glitch a line.
    assign wwl_sel = wwl_on ? 16'd1 << row : 16'd0;
    assign rwl_sel = rwl_on ? 16'd1 << row : 16'd0;

    // test mode not built yet, results tied low
    assign tm_done  = 1'b0;
    assign tm_fails = 9'd0;
    assign tm_first = 8'd0;

endmodule
