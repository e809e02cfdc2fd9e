`timescale 1ns/1ps

module reset_tb;

    logic        clk;
    logic        clk_run = 1'b0;
    logic        rst_n;
    logic        we, re, tm_en, tm_stress;
    logic [3:0]  addr;
    logic [15:0] din, q;
    logic [7:0]  wait_cycles;

    wire [15:0] wwl_sel, rwl_sel, wdata, dout;
    wire        boost, wen, hold, pdis, sae, busy, tm_done;
    wire [8:0]  tm_fails;
    wire [7:0]  tm_first;

    asaki_ctrl dut (
        .clk (clk), .rst_n (rst_n), .we (we), .re (re), .addr (addr), .din (din), .q (q),
        .tm_en (tm_en), .tm_stress (tm_stress), .wait_cycles (wait_cycles),
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
        .hold (hold), .pdis (pdis), .sae (sae), .dout (dout), .busy (busy),
        .tm_done (tm_done), .tm_fails (tm_fails), .tm_first (tm_first)
    );

    wire [87:0] outputs = {wwl_sel, rwl_sel, boost, wdata, wen, hold, pdis, sae, dout, busy,
                           tm_done, tm_fails, tm_first};

    // hold values: every word line off, drivers off, HOLD and PDIS on, results cleared
    wire [87:0] hold_values = {16'd0, 16'd0, 1'b0, 16'd0, 1'b0, 1'b1, 1'b1, 1'b0, 16'd0, 1'b0,
                               1'b0, 9'd0, 8'd0};

    // A bit counts once if it is x or z at any of the checks, or away from its hold value at a check
    // made with RST_N low.
    logic [87:0] unknown = '0;

    task automatic check;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    task automatic check_hold;
        check();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== hold_values[i])
                unknown[i] = 1'b1;
    endtask

    always #2.5 if (clk_run) clk = !clk;

    // Run the clock until the test reaches a state, a few cycles into it, then stop the clock a
    // quarter cycle after an edge and pull RST_N. The outputs are checked without any clock edge.
    int missed = 0;

    task automatic reset_in(input logic [2:0] target, input int cycles, input logic stressed, input logic [7:0] waited);
        int guard = 0;
        wait_cycles = waited;
        tm_stress = stressed;
        tm_en = 1'b1;
        clk_run = 1'b1;
        while (dut.state !== target && guard < 20000) begin
            @(posedge clk);
            #0.1 guard++;
        end
        if (dut.state !== target) begin
            missed++;
            $display("reset_tb: state %0d never reached", target);
        end
        repeat (cycles) @(posedge clk);
        #1.2;
        clk_run = 1'b0;
        check();
        if (dut.state !== target)
            missed++;
        rst_n = 1'b0;
        #0.001 check_hold();
        tm_en = 1'b0;
        #40 check_hold();
        rst_n = 1'b1;
        #7.1 clk_run = 1'b1;
        repeat (4) @(posedge clk);
        #1 check();
    endtask

    initial begin
        {rst_n, clk, we, re, addr, din, q, tm_en, tm_stress, wait_cycles} = 'x;
        #1 rst_n = 1'b0;
        #10 check();

        {clk, we, re, addr, din, q, tm_en, tm_stress, wait_cycles} = '0;
        #10 check_hold();
        clk_run = 1'b1;
        #10 clk_run = 1'b0;
        check_hold();

        #1.3 rst_n = 1'b1;
        clk_run = 1'b1;
        repeat (4) @(posedge clk);
        #1 check();

        // every state of the test, the reads against a q that fails some bits
        q = 16'h1234;
        reset_in(dut.WRITE, 5, 1'b0, 8'd1);
        reset_in(dut.WRITE, 2, 1'b1, 8'd1);
        reset_in(dut.WRITTEN, 0, 1'b1, 8'd1);
        reset_in(dut.HOLD, 300, 1'b0, 8'd1);
        reset_in(dut.STRESS, 300, 1'b1, 8'd1);
        reset_in(dut.RECOVER, 10, 1'b1, 8'd1);
        reset_in(dut.READ, 6, 1'b0, 8'd0);
        reset_in(dut.READ, 2, 1'b1, 8'd1);
        reset_in(dut.READOUT, 2, 1'b0, 8'd0);

        // results held after a test
        reset_in(dut.READOUT, 1, 1'b0, 8'd0);
        tm_en = 1'b1;
        clk_run = 1'b1;
        for (int guard = 0; guard < 1000 && tm_done !== 1'b1; guard++)
            @(posedge clk);
        repeat (2) @(posedge clk);
        #1.2 clk_run = 1'b0;
        check();
        if (tm_fails === '0)
            missed++;
        rst_n = 1'b0;
        #0.001 check_hold();
        rst_n = 1'b1;

        $display("missed_states = %0d", missed);
        $display("unknown_outputs = %0d", $countones(unknown) + missed);
        $finish;
    end

endmodule
