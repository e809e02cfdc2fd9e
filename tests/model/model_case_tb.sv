`timescale 1ns/1ps

module model_case_tb;

    logic        write = 1'b0;
    logic        read = 1'b0;
    logic        stress = 1'b0;
    logic [3:0]  row = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;

    asaki_model #(.SHORT_SCALE(1000.0)) dut (
        .write      (write),
        .read       (read),
        .row        (row),
        .din        (din),
        .stress     (stress),
        .short_hold (1'b1),
        .short_cell (8'd5),
        .dout       (dout)
    );

    task automatic store(input int target, input logic [15:0] word);
        row = 4'(target);
        din = word;
        write = 1'b1;
        #20 write = 1'b0;
    endtask

    task automatic fetch(input int target);
        row = 4'(target);
        read = 1'b1;
        #20 read = 1'b0;
    endtask

    initial begin
        #10 store(0, 16'hFFFF);
        store(1, 16'h0000);
        #1000000;
        fetch(0);
        $display("short_row = %h", dout);
        fetch(1);
        $display("zero_row = %h", dout);

        // stress hold: every wbl at ground
        store(2, 16'hFFFF);
        stress = 1'b1;
        #1000000 stress = 1'b0;
        fetch(2);
        $display("stress_row = %h", dout);

        // dout follows the read after the read delay and not before
        store(3, 16'hFFFF);
        fetch(3);
        row = 4'd1;
        read = 1'b1;
        #(dut.READ_DELAY_NS - 0.5) $display("before_delay = %h", dout);
        #1 $display("after_delay = %h", dout);
        read = 1'b0;
        $finish;
    end

endmodule
