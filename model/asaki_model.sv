`timescale 1ns/1ps

module asaki_model #(
    parameter real SHORT_SCALE = 1000.0
) (
    input  logic        write,
    input  logic        read,
    input  logic [3:0]  row,
    input  logic [15:0] din,
    input  logic        stress,
    input  logic        short_hold,
    input  logic [7:0]  short_cell,
    output logic [15:0] dout
);

    `include "model_params.svh"

    localparam int HB = 0;
    localparam int GROUND = 1;
    localparam int SUPPLY = 2;
    localparam int CELLS = 256;
    localparam real READ_DELAY_NS = RWL_NS + SAE_NS + DECISION_NS;

    real  sn [0:CELLS-1];
    real  updated_ns [0:CELLS-1];
    logic stored [0:CELLS-1];
    int   condition = HB;

    // the short-hold cell as it was since the last settle, so that a change applies from then on
    logic       short_on = 1'b0;
    logic [7:0] short_index = '0;

    // a cell never written sits where its hold current is zero
    function automatic real resting;
        for (int k = 0; k < LEAK_POINTS - 1; k++)
            if (leak_hb[k] > 0.0 && leak_hb[k + 1] <= 0.0)
                return leak_v[k] + leak_hb[k] * (leak_v[k + 1] - leak_v[k]) / (leak_hb[k] - leak_hb[k + 1]);
        return leak_hb[0] > 0.0 ? leak_v[LEAK_POINTS - 1] : leak_v[0];
    endfunction

    initial begin
        load_tables();
        for (int index = 0; index < CELLS; index++) begin
            sn[index] = resting();
            updated_ns[index] = 0.0;
            stored[index] = sn[index] > 0.5 * VDD;
        end
        dout = '0;
        #0;
        short_on = short_hold;
        short_index = short_cell;
    end

    // the level that a write leaves depends on the level that it writes over
    function automatic real written(input logic datum, input real old);
        real olds [0:2];
        real news [0:2];
        int k;
        for (int index = 0; index < 3; index++) begin
            olds[index] = datum ? one_old[index] : zero_old[index];
            news[index] = datum ? one_new[index] : zero_new[index];
        end
        if (old <= olds[0])
            return news[0];
        if (old >= olds[2])
            return news[2];
        k = old < olds[1] ? 0 : 1;
        return news[k] + (news[k + 1] - news[k]) * (old - olds[k]) / (olds[k + 1] - olds[k]);
    endfunction

    // storage-node capacitance of a cell: its own with its neighbours in the column moving along, and the coupling
    // to each neighbour that holds the other datum, which moves the other way or not at all
    function automatic real own_capacitance(input int index, input int k);
        int line;
        line = index / 16;
        if (line == 0)
            return 0.5 * (c_first[k] + c_first[k + 1]);
        if (line == 15)
            return 0.5 * (c_last[k] + c_last[k + 1]);
        return 0.5 * (c_inner[k] + c_inner[k + 1]);
    endfunction

    function automatic real capacitance(input int index, input int k);
        real total;
        total = own_capacitance(index, k);
        if (index >= 16 && stored[index - 16] != stored[index])
            total = total + C_COUPLING;
        if (index < CELLS - 16 && stored[index + 16] != stored[index])
            total = total + C_COUPLING;
        return total;
    endfunction

    // storage node current in A, positive into the node
    function automatic real current(input real v, input int wbl);
        int k;
        real low, high;
        k = segment(v, 1'b1);
        case (wbl)
            GROUND: begin low = leak_ground[k]; high = leak_ground[k + 1]; end
            SUPPLY: begin low = leak_vdd[k]; high = leak_vdd[k + 1]; end
            default: begin low = leak_hb[k]; high = leak_hb[k + 1]; end
        endcase
        return low + (high - low) * (v - leak_v[k]) / (leak_v[k + 1] - leak_v[k]);
    endfunction

    // table segment k holds v between leak_v[k] and leak_v[k+1]; a node on a grid point takes the
    // segment that it is moving into, and the end segments reach beyond the table
    function automatic int segment(input real v, input logic rising);
        int k;
        k = 0;
        while (k < LEAK_POINTS - 2 && (rising ? v >= leak_v[k + 1] : v > leak_v[k + 1]))
            k++;
        return k;
    endfunction

    // exact decay over one hold: within a segment the current is linear in v and the capacitance fixed,
    // so v(t) is an exponential towards where the segment's current line crosses zero
    function automatic real decay(input real v_start, input real seconds, input int wbl, input real scale, input int index);
        real v, left, i0, i1, slope, c, edge_v, v_eq, t_edge;
        int k;
        logic open_end;
        v = v_start;
        left = seconds;
        for (int guard = 0; guard < 4 * LEAK_POINTS && left > 0.0; guard++) begin
            i0 = scale * current(v, wbl);
            if (i0 == 0.0)
                return v;
            k = segment(v, i0 > 0.0);
            slope = scale * (current(leak_v[k + 1], wbl) - current(leak_v[k], wbl)) / (leak_v[k + 1] - leak_v[k]);
            c = capacitance(index, k);
            edge_v = i0 > 0.0 ? leak_v[k + 1] : leak_v[k];
            open_end = i0 > 0.0 ? k == LEAK_POINTS - 2 : k == 0;
            i1 = i0 + slope * (edge_v - v);
            if (open_end || i0 * i1 <= 0.0)
                t_edge = 1.0e30;
            else if (slope == 0.0)
                t_edge = c * (edge_v - v) / i0;
            else
                t_edge = c / slope * $ln(i1 / i0);
            if (t_edge >= left) begin
                if (slope == 0.0) begin
                    v = v + i0 * left / c;
                end else begin
                    v_eq = v - i0 / slope;
                    v = v_eq + (v - v_eq) * $exp(slope * left / c);
                end
                left = 0.0;
            end else begin
                v = edge_v;
                left = left - t_edge;
            end
        end
        return v;
    endfunction

    function automatic real scale_of(input int index);
        return (short_on && index == short_index) ? SHORT_SCALE : 1.0;
    endfunction

    function automatic void settle(input int index, input int wbl);
        sn[index] = decay(sn[index], ($realtime - updated_ns[index]) * 1.0e-9, wbl, scale_of(index), index);
        updated_ns[index] = $realtime;
    endfunction

    function automatic void settle_all;
        for (int index = 0; index < CELLS; index++)
            settle(index, condition);
    endfunction

    // rbl when sae fires, and the margin from the latch's trip point, positive for a right read
    function automatic real rbl_of(input real v);
        int k;
        k = 0;
        while (k < READ_POINTS - 2 && v > read_v[k + 1])
            k++;
        return read_rbl[k] + (read_rbl[k + 1] - read_rbl[k]) * (v - read_v[k]) / (read_v[k + 1] - read_v[k]);
    endfunction

    function automatic real margin(input int index);
        settle(index, condition);
        return stored[index] ? VREF + TRIP - rbl_of(sn[index]) : rbl_of(sn[index]) - VREF - TRIP;
    endfunction

    // a step of a column's wbl couples into every storage node on it
    function automatic void move_wbl(input int column, input real from, input real to);
        for (int line = 0; line < 16; line++)
            sn[line * 16 + column] = sn[line * 16 + column] + WBL_COUPLING * (to - from);
    endfunction

    function automatic real wbl_level(input int wbl);
        return wbl == GROUND ? 0.0 : (wbl == SUPPLY ? VDD : HB_V);
    endfunction

    always @(short_hold or short_cell) begin
        settle_all();
        short_on = short_hold;
        short_index = short_cell;
    end

    // the hold bias, or every wbl at ground in a stress hold
    always @(stress) begin
        settle_all();
        for (int column = 0; column < 16; column++)
            move_wbl(column, wbl_level(condition), stress ? 0.0 : HB_V);
        condition = stress ? GROUND : HB;
    end

    // A write drives every wbl to its data for part of the access and stores the row, whose step couples into
    // the rows beside it; the written level is the one left while wbl still holds the data.
    always @(posedge write) begin
        real step;
        int k;
        settle_all();
        for (int column = 0; column < 16; column++)
            move_wbl(column, wbl_level(condition), din[column] ? VDD : 0.0);
        for (int index = 0; index < CELLS; index++)
            if (index / 16 != row)
                sn[index] = decay(sn[index], WBL_DATA_NS * 1.0e-9, din[index % 16] ? SUPPLY : GROUND, scale_of(index), index);
        for (int column = 0; column < 16; column++) begin
            step = written(din[column], sn[row * 16 + column]) - sn[row * 16 + column];
            sn[row * 16 + column] = sn[row * 16 + column] + step;
            stored[row * 16 + column] = din[column];
            for (int side = -16; side <= 16; side += 32)
                if (row * 16 + column + side >= 0 && row * 16 + column + side < CELLS) begin
                    k = segment(sn[row * 16 + column + side], 1'b1);
                    sn[row * 16 + column + side] = sn[row * 16 + column + side]
                        + step * C_COUPLING / own_capacitance(row * 16 + column + side, k);
                end
        end
        for (int column = 0; column < 16; column++)
            move_wbl(column, din[column] ? VDD : 0.0, wbl_level(condition));
    end

    // the latch decides one cycle after the read word line rises, and q is high for a stored one
    always @(posedge read) begin
        logic [15:0] bits;
        for (int column = 0; column < 16; column++) begin
            settle(row * 16 + column, condition);
            bits[column] = rbl_of(sn[row * 16 + column]) < VREF + TRIP;
        end
        dout <= #(READ_DELAY_NS) bits;
    end

endmodule
