`timescale 1ns/1ps

module reset_tb;

    logic        clk;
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

    // A bit counts once if it is x or z at any of the checks.
    logic [87:0] unknown = '0;

    task automatic check;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    initial begin
        {rst_n, clk, we, re, addr, din, q, tm_en, tm_stress, wait_cycles} = 'x;
        #1 rst_n = 1'b0;
        #10 check();

        {clk, we, re, addr, din, q, tm_en, tm_stress, wait_cycles} = '0;
        #10 check();
        repeat (4) #2.5 clk = !clk;
        check();

        #1.3 rst_n = 1'b1;
        repeat (8) #2.5 clk = !clk;
        #1 check();

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
