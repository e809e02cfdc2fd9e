# Real-number model

`asaki_model.sv` is a timed real-number model of the 256 cells of the macro for Icarus Verilog (`iverilog -g2012`). Each storage node is a real voltage that decays between accesses, and each read compares the read bitline that its voltage gives when SAE fires with the latch's trip point. The parameters come from block runs of the transistors at one corner and sit in one include, `model_params.svh`, which the model bench writes for that corner (`make model`).

## Equations

A storage node at voltage V holds a charge on C_SN(V) and takes a current I(V) from its cell:

    dV/dt = I(V) / C_SN(V)

I(V) is tabled for the three states of the write bitline: at HB in hold, at ground in a stress hold, and at its data during a write to another row. The tables are piecewise linear on a 25 mV grid, and C_SN is taken as constant within a segment, so the model integrates each segment exactly: V moves exponentially towards the voltage at which the segment's current line crosses zero, until it leaves the segment.

C_SN is the node's own capacitance with its neighbours in the column moving along with it, measured separately for the two end rows and for an inner row, plus 0.27 fF (C_COUPLING, the coupling to one neighbour) for each neighbour that holds the other datum. Two zeros or two ones side by side decay alike, so no current flows between them, and the coupling would otherwise make the decay 9 % slower than the column's at fast. A neighbour with the other datum moves the other way or not at all, and is counted as held.

A write sets each cell of the row to the level that a write through the word-line driver, the boost and the write driver leaves while WBL still holds the data, interpolated between writes over a low level, over one near where a cell rests in hold and over a high one, because a zero written over a one is left 0.3 V higher at fast than one written over a zero, and not in proportion to the level in between. The step of each written cell reaches the cells above and below it through C_COUPLING, so a zero written beside a fresh zero pulls it down by about 40 mV at fast. Every step of a column's WBL (to its data at the start of a write, back to HB after it, to ground for a stress hold) moves each storage node on it by WBL_COUPLING times the step, about 1 % of it. A cell that has never been written sits where its hold current is zero.

A read takes RBL(V) when SAE fires from a table of reads through the row driver, the predischarge and the line buffers on the column, and reads a one where RBL is below VREF plus the trip point. The margin is RBL minus that threshold for a zero and the threshold minus RBL for a one. The transistor latch integrates an RBL that is still rising after SAE, so near the threshold it can decide the other way by some tens of millivolts of RBL (the bench prints the largest such read of its block run as `read_against_trip_mv`, 0 at typ and -2.1 mV at fs in the CI run, and a stored one at typ read wrong with 34.7 mV of margin left, after its 60 mV crossing, in a long-hold run on an earlier drawing of the local reference). The 60 mV end of retention keeps clear of it. Retention ends where the margin falls below END_MARGIN (60 mV, six times the specification's 10 mV offset limit), interpolated in log time between the two reads that bracket it, and the figure is the earlier of a stored zero and a stored one.

## Ports

| port | direction | function |
|---|---|---|
| write | in | rising edge stores din into the row |
| read | in | rising edge reads the row |
| row[3:0] | in | row of the access |
| din[15:0] | in | data of a write |
| stress | in | while high, every WBL is at ground instead of HB |
| short_hold | in | while high, the cell short_cell leaks SHORT_SCALE times faster |
| short_cell[7:0] | in | {row, column} of that cell |
| dout[15:0] | out | data of the last read, valid READ_DELAY_NS after read rises |

READ_DELAY_NS is the time from the start of a read to RWL at 50 %, plus one cycle to SAE, plus the latch's decision. A write drives every WBL to its column's data for WBL_DATA_NS, which the other rows see as a short hold at ground or VDD. `margin(index)` returns the margin in volts of cell index (row times 16 plus column) at the present time.

## Retention

`retention_tb.sv` writes zeros to rows 0 to 7 and ones to rows 8 to 15, as the transistor retention bench does, and reads row 5 and row 8 at hold times 2 % apart from 1 us to 1 s. It prints the retention of the zero and of the one and the earlier of the two (`model_retention_us`), with a flag for a cell that still read right at 1 s, whose figure is then only a lower bound.

`bist_tb.sv` runs the controller's retention test mode around the model with the committed parameters of typ (`make bist`, the bench `bist`). The controller's lines drive the model's write, read and stress inputs, and each latch output is taken from `margin(index)` when SAE rises, because the read port answers before the controller selects the row. The cases and checks are in the README under Test-mode bench.

## Parameters

| name | block run | meaning |
|---|---|---|
| leak tables | leakage | DC current of the storage node of row 0, held through 1 kOhm, with WWL at VDD, RWL and RBL at ground and WBL set by the write driver from the ladder |
| C_SN, C_COUPLING | leakage | 1 MHz currents of rows 0, 4 and 15 and of their neighbours, every storage node held at the same level |
| HB_V | leakage | WBL in hold |
| read table, written levels, WBL_COUPLING, RWL_NS, SAE_NS, WBL_DATA_NS | read | sixteen reads of preset storage nodes, then sixteen around the margin crossings, and six writes |
| VREF, TRIP, DECISION_NS | trip | bisection of the latch on the column's read bitline, preset through a kit switch, and its decision 20 mV either side |

The block decks are in `benches/model/`, and `scripts/model_bench.py` runs them on the column as the macro benches simulate it, with its read bitline, write bitline and storage nodes brought out as ports.
