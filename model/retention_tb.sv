`timescale 1ns/1ps

module model_retention_tb;

    parameter real FIRST_US = 1.0;
    parameter real RATIO = 1.02;
    parameter real LAST_US = 1.0e6;

    parameter int ZERO_ROW = 5;
    parameter int ONE_ROW = 8;

    logic        write = 1'b0;
    logic        read = 1'b0;
    logic [3:0]  row = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;

    asaki_model dut (
        .write     (write),
        .read      (read),
        .row       (row),
        .din       (din),
        .stress    (1'b0),
        .short_hold (1'b0),
        .short_cell (8'd0),
        .dout      (dout)
    );

    task automatic store(input int target, input logic [15:0] word);
        row = 4'(target);
        din = word;
        write = 1'b1;
        #20 write = 1'b0;
    endtask

    // margin in V of column 0 of a row, and whether the latch read it right
    task automatic probe(input int target, input logic want, output real margin, output logic wrong);
        row = 4'(target);
        margin = dut.margin(target * 16);
        read = 1'b1;
        #20 read = 1'b0;
        wrong = dout[0] !== want;
    endtask

    real written_ns [0:1];
    real hold_us [0:1];
    real margin_now [0:1];
    real hold_before [0:1];
    real margin_before [0:1];
    real end_us [0:1];
    logic wrong;
    logic open_cell [0:1];
    real hold;

    // A index's retention ends where its margin crosses dut.END_MARGIN, interpolated in log time between
    // the two reads that bracket it, or at a wrong read before that.
    initial begin
        // zeros in rows 0 to 7 and ones in rows 8 to 15, so that a cell's neighbours hold its datum
        #10;
        for (int target = 0; target < 16; target++) begin
            if (target == ZERO_ROW)
                written_ns[0] = $realtime;
            if (target == ONE_ROW)
                written_ns[1] = $realtime;
            store(target, target < 8 ? 16'h0000 : 16'hFFFF);
        end
        for (int index = 0; index < 2; index++) begin
            open_cell[index] = 1'b1;
            end_us[index] = LAST_US;
            hold_before[index] = 0.0;
            margin_before[index] = 0.0;
        end

        for (hold = FIRST_US; hold <= LAST_US && (open_cell[0] || open_cell[1]); hold = hold * RATIO) begin
            for (int index = 0; index < 2; index++) begin
                if (!open_cell[index])
                    continue;
                if (written_ns[index] + 1.0e3 * hold > $realtime)
                    #(written_ns[index] + 1.0e3 * hold - $realtime);
                hold_us[index] = ($realtime - written_ns[index]) * 1.0e-3;
                probe(index == 0 ? ZERO_ROW : ONE_ROW, index == 1, margin_now[index], wrong);
                if (wrong || margin_now[index] < dut.END_MARGIN) begin
                    if (wrong && margin_now[index] >= dut.END_MARGIN)
                        end_us[index] = hold_us[index];
                    else if (hold_before[index] == 0.0)
                        end_us[index] = hold_us[index];
                    else
                        end_us[index] = $exp($ln(hold_before[index]) + (margin_before[index] - dut.END_MARGIN)
                                            / (margin_before[index] - margin_now[index])
                                            * ($ln(hold_us[index]) - $ln(hold_before[index])));
                    open_cell[index] = 1'b0;
                end
                hold_before[index] = hold_us[index];
                margin_before[index] = margin_now[index];
            end
        end

        $display("model_zero_us = %0.6g", end_us[0]);
        $display("model_one_us = %0.6g", end_us[1]);
        $display("model_zero_bound = %0d", open_cell[0]);
        $display("model_one_bound = %0d", open_cell[1]);
        $display("model_retention_us = %0.6g", end_us[0] < end_us[1] ? end_us[0] : end_us[1]);
        $finish;
    end

endmodule
