`timescale 1ns/1ps

module ctrl_tb;

    localparam real HALF = 2.5;
    localparam int IDLE = 0, WRITE = 1, READ = 2;

    logic        clk = 1'b0;
    logic        clk_run = 1'b1;
    logic        rst_n;
    logic        we = 1'b0;
    logic        re = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    wire  [15:0] q;

    wire [15:0] wwl_sel, rwl_sel, wdata, dout;
    wire        boost, wen, hold, pdis, sae, busy, tm_done;
    wire [8:0]  tm_fails;
    wire [7:0]  tm_first;

    int failures = 0;
    int checks = 0;

    asaki_ctrl dut (
        .clk (clk), .rst_n (rst_n), .we (we), .re (re), .addr (addr), .din (din), .q (q),
        .tm_en (1'b0), .tm_stress (1'b0), .wait_cycles (8'd0),
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
        .hold (hold), .pdis (pdis), .sae (sae), .dout (dout), .busy (busy),
        .tm_done (tm_done), .tm_fails (tm_fails), .tm_first (tm_first)
    );

    array_model array (
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .wdata (wdata), .wen (wen), .hold (hold),
        .pdis (pdis), .sae (sae), .q (q)
    );

    always #(HALF) if (clk_run) clk = !clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Reference of the timing table, counted in half cycles from the
    // accepting rising edge (0 and 1 are cycle 0, ..., 6 and 7 are cycle 3).
    int          kind = IDLE;
    int          half = 0;
    logic [3:0]  ref_row = '0;
    logic [15:0] ref_wdata = '0;
    logic [15:0] ref_dout = '0;
    logic [15:0] ref_cells [16];
    int          accepted_writes = 0;
    int          accepted_reads = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            kind = IDLE;
            half = 0;
            ref_wdata = '0;
            ref_dout = '0;
        end else if (kind == IDLE || half == 7) begin
            half = 0;
            if (we) begin
                kind = WRITE;
                ref_row = addr;
                ref_wdata = din;
                ref_cells[addr] = din;
                accepted_writes++;
            end else if (re) begin
                kind = READ;
                ref_row = addr;
                accepted_reads++;
            end else
                kind = IDLE;
        end else begin
            half++;
            if (kind == READ && half == 6)
                ref_dout = ref_cells[ref_row];
        end
    end

    always @(negedge clk)
        if (rst_n && kind != IDLE)
            half++;

    function automatic logic [15:0] line(input logic on);
        return on ? 16'd1 << ref_row : 16'd0;
    endfunction

    task automatic compare(input string where);
        logic write = kind == WRITE;
        logic read = kind == READ;
        checks++;
        if (busy !== (kind != IDLE)) fail($sformatf("%s: busy %b", where, busy));
        if (hold !== !(write && half <= 6)) fail($sformatf("%s: hold %b", where, hold));
        if (wen !== (write && half >= 1 && half <= 6)) fail($sformatf("%s: wen %b", where, wen));
        if (wwl_sel !== line(write && half >= 2 && half <= 5)) fail($sformatf("%s: wwl_sel %h", where, wwl_sel));
        if (boost !== (write && half >= 4 && half <= 5)) fail($sformatf("%s: boost %b", where, boost));
        if (pdis !== !(read && half <= 5)) fail($sformatf("%s: pdis %b", where, pdis));
        if (rwl_sel !== line(read && half >= 2 && half <= 5)) fail($sformatf("%s: rwl_sel %h", where, rwl_sel));
        if (sae !== (read && half >= 4 && half <= 5)) fail($sformatf("%s: sae %b", where, sae));
        if (wdata !== ref_wdata) fail($sformatf("%s: wdata %h, expected %h", where, wdata, ref_wdata));
        if (dout !== ref_dout) fail($sformatf("%s: dout %h, expected %h", where, dout, ref_dout));
        if (tm_done !== 1'b0 || tm_fails !== '0 || tm_first !== '0) fail($sformatf("%s: test mode outputs", where));
    endtask

    // Sampling a quarter cycle after every edge places each transition at
    // its own edge and phase.
    always @(clk) begin
        #(HALF / 2);
        if (rst_n)
            compare("after a clock edge");
    end

    // Outputs move only on a clock edge or on reset.
    realtime clock_moved = -1.0;
    realtime reset_moved = -1.0;
    realtime wwl_moved = -1.0;
    realtime drive_moved = -1.0;

    always @(clk) clock_moved = $realtime;
    always @(rst_n) reset_moved = $realtime;

    always @(wwl_sel or rwl_sel or boost or wdata or wen or hold or pdis or sae or dout or busy)
        if ($realtime > 0 && $realtime != clock_moved && $realtime != reset_moved)
            fail("an output moved between clock edges");

    // array interlocks
    always @(hold or wen)
        if (hold === 1'b1 && wen === 1'b1)
            fail("hold and wen both on");

    always @(wen or hold) begin
        drive_moved = $realtime;
        if (rst_n && (wwl_sel !== '0 || wwl_moved == $realtime))
            fail("wen or hold moved while a write word line was selected");
    end

    always @(wwl_sel) begin
        wwl_moved = $realtime;
        if (rst_n && drive_moved == $realtime)
            fail("a write word line moved with wen or hold");
    end

    // stimulus
    task automatic wait_accept;
        do begin
            @(posedge clk);
            #1;
        end while (!(kind != IDLE && half == 0));
    endtask

    task automatic request(input int op, input logic [3:0] row, input logic [15:0] data);
        we = op == WRITE;
        re = op == READ;
        addr = row;
        din = data;
        wait_accept();
        we = 1'b0;
        re = 1'b0;
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(posedge clk);
        #1;
    endtask

    task automatic expect_hold_values(input string where);
        checks++;
        if (wwl_sel !== '0 || rwl_sel !== '0 || boost !== 1'b0 || sae !== 1'b0 || pdis !== 1'b1
            || hold !== 1'b1 || wen !== 1'b0 || busy !== 1'b0 || dout !== '0 || wdata !== '0)
            fail($sformatf("%s: not in hold (wwl %h rwl %h boost %b sae %b pdis %b hold %b wen %b busy %b dout %h wdata %h)",
                           where, wwl_sel, rwl_sel, boost, sae, pdis, hold, wen, busy, dout, wdata));
    endtask

    // Stop the clock a quarter cycle into half cycle h of an access, pull
    // RST_N and check the hold values one picosecond later.
    task automatic reset_during(input int op, input int h);
        string where = $sformatf("reset in %s half cycle %0d", op == WRITE ? "write" : "read", h);
        request(op, 4'd9, 16'hC3A5);
        #(HALF / 2 - 1.0 + h * HALF);
        if (kind != op || half != h)
            fail($sformatf("%s: reference is at half cycle %0d", where, half));
        compare(where);
        clk_run = 1'b0;
        rst_n = 1'b0;
        #0.001;
        expect_hold_values(where);
        #40;
        expect_hold_values({where, ", clock stopped"});
        rst_n = 1'b1;
        #7.1;
        clk_run = 1'b1;
        idle(2);
    endtask

    logic [15:0] data [16];
    int seed = 7;

    initial begin
        rst_n = 1'b0;
        for (int r = 0; r < 16; r++)
            data[r] = $random(seed);

        #3.3 rst_n = 1'b1;
        idle(3);
        expect_hold_values("idle after reset");

        // single accesses with gaps
        request(WRITE, 4'd3, 16'h1234);
        idle(6);
        request(READ, 4'd3, 16'h0000);
        idle(6);
        if (dout !== 16'h1234) fail($sformatf("single read gave %h", dout));

        // back to back over every row: writes, then reads, then mixed
        for (int r = 0; r < 16; r++)
            request(WRITE, r[3:0], data[r]);
        for (int r = 0; r < 16; r++)
            request(READ, r[3:0], 16'h0000);
        for (int r = 0; r < 8; r++) begin
            request(WRITE, r[3:0], ~data[r]);
            request(READ, r[3:0], 16'h0000);
            request(READ, 4'(15 - r), 16'h0000);
        end
        idle(5);

        // a write wins over a read
        we = 1'b1;
        re = 1'b1;
        addr = 4'd12;
        din = 16'hBEEF;
        wait_accept();
        we = 1'b0;
        re = 1'b0;
        if (kind != WRITE) fail("we and re together did not start a write");
        idle(4);
        request(READ, 4'd12, 16'h0000);
        idle(4);
        if (dout !== 16'hBEEF) fail($sformatf("write-wins row reads %h", dout));

        // requests inside an access are dropped
        request(READ, 4'd5, 16'h0000);
        @(negedge clk);
        we = 1'b1;
        addr = 4'd5;
        din = 16'h0F0F;
        @(posedge clk);
        #1 we = 1'b0;
        @(negedge clk);
        re = 1'b1;
        @(posedge clk);
        #1 re = 1'b0;
        idle(6);
        if (accepted_writes != 26 || accepted_reads != 35)
            fail($sformatf("accepted %0d writes and %0d reads, expected 26 and 35", accepted_writes, accepted_reads));

        // clock stopped while idle
        clk_run = 1'b0;
        #200;
        compare("clock stopped while idle");
        clk_run = 1'b1;
        idle(2);
        request(READ, 4'd0, 16'h0000);
        idle(5);

        // reset in every half cycle of a write and of a read
        for (int h = 0; h < 8; h++)
            reset_during(WRITE, h);
        for (int h = 0; h < 8; h++)
            reset_during(READ, h);

        // recovery after the resets
        request(WRITE, 4'd9, 16'h5AA5);
        request(READ, 4'd9, 16'h0000);
        idle(6);
        if (dout !== 16'h5AA5) fail($sformatf("read after the reset runs gave %h", dout));

        if (checks < 500) fail($sformatf("only %0d checks ran", checks));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #20000;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
