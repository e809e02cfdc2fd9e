`timescale 1ns/1ps

module array_model (
    input  logic [15:0] wwl_sel,
    input  logic [15:0] rwl_sel,
    input  logic [15:0] wdata,
    input  logic        wen,
    input  logic        hold,
    input  logic        pdis,
    input  logic        sae,
    output logic [15:0] q
);

    logic [15:0] cells [16];
    logic [15:0] selected;

    initial begin
        for (int r = 0; r < 16; r++)
            cells[r] = 'x;
        q = 'x;
        selected = '0;
    end

    // A row keeps WDATA only if its word line is released while WEN is on
    // and HOLD is off. Otherwise it keeps x.
    always @(wwl_sel) begin
        for (int r = 0; r < 16; r++)
            if (selected[r] === 1'b1 && wwl_sel[r] !== 1'b1)
                cells[r] = (wen === 1'b1 && hold === 1'b0) ? wdata : 'x;
        selected = wwl_sel;
    end

    // Q reads x unless exactly one read word line is up with PDIS off.
    always @(posedge sae) begin
        q = 'x;
        if (pdis === 1'b0 && $onehot(rwl_sel)) begin
            for (int r = 0; r < 16; r++)
                if (rwl_sel[r])
                    q = cells[r];
        end
    end

endmodule
