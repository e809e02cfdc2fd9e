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

    // test states
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] WRITE = 3'd1;
    localparam logic [2:0] WRITTEN = 3'd2;
    localparam logic [2:0] HOLD = 3'd3;
    localparam logic [2:0] STRESS = 3'd4;
    localparam logic [2:0] RECOVER = 3'd5;
    localparam logic [2:0] READ = 3'd6;
    localparam logic [2:0] READOUT = 3'd7;

    // After a stress hold the grounded bitlines pull the ladder's decoupler far below its tap, and HB
    // returns through the tap resistance. HB comes within 5 mV of its tap 0.83 us after HOLD closes at
    // slow and 0.38 us at fast (hbrecovery bench), so the first read waits 384 cycles (1.92 us).
    localparam int RECOVER_CYCLES = 384;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic        active;
    logic [1:0]  cycle;
    logic        writing;
    logic [3:0]  row;
    logic        write_open;
    logic        wwl_on;
    logic        rwl_on;
    logic [2:0]  state;
    logic        testing;
    logic        stress_open;
    logic [3:0]  test_row;
    logic [17:0] count;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // checkerboard word of a row
    function automatic logic [15:0] checkerboard(input logic [3:0] line);
        return line[0] ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [4:0] total;
        total = 5'd0;
        for (int i = 0; i < 16; i++)
            total = total + {4'd0, bits[i]};
        return total;
    endfunction

    function automatic logic [3:0] lowest(input logic [15:0] bits);
        logic [3:0] column;
        column = 4'd0;
        for (int i = 15; i >= 0; i--)
            if (bits[i])
                column = 4'(i);
        return column;
    endfunction

    // While a test runs it makes the requests, and WE and RE are ignored.
    wire        test_write = state == WRITE;
    wire        test_read  = state == READ;
    wire        request_we = testing ? test_write : we;
    wire        request_re = testing ? test_read : re;
    wire [3:0]  request_row = testing ? test_row : addr;
    wire [15:0] request_din = testing ? checkerboard(test_row) : din;

    // A test starts on an edge that samples TM_EN high while BUSY and
    // TM_DONE are low, and that edge takes no WE or RE.
    wire start = tm_en && !busy && !tm_done;

    // A request is taken when idle or on the edge that ends cycle 3, and a
    // write wins when WE and RE are both high. Requests in cycles 0 to 2 are
    // dropped, not queued.
    wire last   = active && cycle == 2'd3;
    wire accept = (!active || last) && (request_we || request_re) && !start;

    assign busy = active || testing;

    // access sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            active  <= 1'b0;
            cycle   <= 2'd0;
            writing <= 1'b0;
            row     <= 4'd0;
            wdata   <= 16'd0;
        end else if (accept) begin
            active  <= 1'b1;
            cycle   <= 2'd0;
            writing <= request_we;
            row     <= request_row;
            if (request_we)
                wdata <= request_din;
        end else if (active) begin
            active <= !last;
            cycle  <= cycle + 2'd1;
        end else if (state == WRITTEN && tm_stress && wait_cycles != 8'd0) begin
            wdata  <= 16'd0;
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
            write_open <= accept && request_we;
            if (accept && !request_we)
                pdis <= 1'b0;
            if (active) begin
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
            wen <= (active && writing && cycle != 2'd3) || stress_open;
    end

    // HOLD opens on the rising edge of write cycle 0 and closes with WEN on
    // the falling edge of cycle 3, and a stress hold opens and closes it the
    // same way. No two terms change on the same edge, so the gate cannot
    // glitch, and HOLD can never be on while WEN is.
    assign hold = !(write_open || stress_open || wen);

    // The row register changes only on an accepting edge, a full cycle after
    // the word line enables have dropped, so the decode cannot glitch a line.
    assign wwl_sel = wwl_on ? 16'd1 << row : 16'd0;
    assign rwl_sel = rwl_on ? 16'd1 << row : 16'd0;

    // failing bits of the read that ends on this edge
    wire [15:0] wrong = dout ^ checkerboard(row);
    wire        check = testing && last && !writing;

    // test sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            testing     <= 1'b0;
            stress_open <= 1'b0;
            test_row    <= 4'd0;
            count       <= 18'd0;
            tm_done     <= 1'b0;
            tm_fails    <= 9'd0;
            tm_first    <= 8'd0;
        end else begin
            if (check) begin
                tm_fails <= tm_fails + {4'd0, ones(wrong)};
                if (tm_fails == 9'd0 && wrong != 16'd0)
                    tm_first <= {row, lowest(wrong)};
            end

            case (state)
                IDLE: begin
                    if (start) begin
                        state    <= WRITE;
                        testing  <= 1'b1;
                        test_row <= 4'd0;
                        tm_fails <= 9'd0;
                        tm_first <= 8'd0;
                    end else if (!tm_en) begin
                        tm_done  <= 1'b0;
                    end
                end
                WRITE, READ: begin
                    if (accept) begin
                        test_row <= test_row + 4'd1;
                        if (test_row == 4'd15)
                            state <= state == WRITE ? WRITTEN : READOUT;
                    end
                end
                // the hold counts from the edge after the last write has ended
                WRITTEN: begin
                    if (!active) begin
                        count <= {wait_cycles, 10'd0} - 18'd1;
                        if (wait_cycles == 8'd0)
                            state <= READ;
                        else if (tm_stress) begin
                            state       <= STRESS;
                            stress_open <= 1'b1;
                        end else
                            state <= HOLD;
                    end
                end
                HOLD: begin
                    count <= count - 18'd1;
                    if (count == 18'd0)
                        state <= READ;
                end
                STRESS: begin
                    count <= count - 18'd1;
                    if (count == 18'd0) begin
                        state       <= RECOVER;
                        stress_open <= 1'b0;
                        count       <= 18'(RECOVER_CYCLES - 1);
                    end
                end
                RECOVER: begin
                    count <= count - 18'd1;
                    if (count == 18'd0)
                        state <= READ;
                end
                READOUT: begin
                    if (last) begin
                        state   <= IDLE;
                        testing <= 1'b0;
                        tm_done <= 1'b1;
                    end
                end
            endcase
        end
    end

endmodule
