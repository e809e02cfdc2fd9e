# asaki-hold

asaki-hold is a 256-bit gain-cell eDRAM macro for the IHP SG13G2 process, built from sg13_lv devices only. It is organised as 16 rows of 16-bit words. Each bit is a two-transistor pMOS cell with a MIM storage capacitor, and during hold every write bitline (WBL) is parked at a hold bias HB taken from a switched rhigh ladder. The bias keeps a stored one from leaking away through the write device while the stored zero stays behind a reverse gate drive. The macro runs from one 1.08 to 1.32 V supply at -40 to 85 C and is meant for a sensor microcontroller that keeps calibration and state in microwatt standby.

```
 CLK WE RE ADDR DIN         HB[2:0]                         VREF
  |  |  |   |   |              |                              |
 +v--v--v---v---v-----+   +----v------+                       |
 | controller (SV)    |   |hold_ladder|---HB---------+        |
 | decode and timing  |   +-----------+              |        |
 +-+-----+----+-------+                              |        |
   |     |    | WDATA WEN HOLD PDIS SAE        +-----v--------v-------------+
   |     |    +------------> line_buffers ---->|  column x16                |
 +-v---+ +v------+                             |  16 gc_cell on WWL and RWL |
 | wwl | | rwl   |-------------RWL------------->|  write_driver, HB park     |
 | drv | | drv   |                             |  rbl_predischarge          |
 | x16 | | x16   |-------------WWL------------->|  sense_latch -> Q          |
 +-^---+ +-------+                             +----------------------------+
   | VNEG                                         Q[15:0] -> controller -> DOUT
 +-+--------+
 | wwl_boost|
 +----------+
```

## Results

All figures are from transistor-level ngspice runs. Every bench of `signoff/asaki.toml` simulates the drawn column and its latch as extracted by signoff's Magic run (wire capacitance, layout of `make column`) with its shorted dummies left out (see Drawn column), and the other blocks as schematics, with the word-line wire estimated in the array. Unless a command is named, a figure comes from the CI run of `.ci/run` on a clean clone of commit 5b753f9 (`signoff run signoff/asaki.toml` and `signoff run signoff/column.toml`), and the corners are those of the locked limits.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| pattern at typical | 0 bit errors | 0 | typ | extracted column |
| pattern at every corner | 0 bit errors | 0 at each corner (the deck caps its step at 250 ps, doc/failures.rst) | all five | extracted column |
| pattern on one column with mismatch | 0 bit errors | 0 in each of 20 samples | typ | extracted column |
| pattern on the drawn column (column_pattern) | 0 bit errors | 0 at typ, slow and fast, with zero DRC errors and an LVS match | typ, slow, fast | extracted, `signoff run signoff/column.toml` |
| storage-node window | at least 0.3 V | 0.690 V at slow, 0.720 V at fs, 0.894 V at typ, 1.070 V at sf, 1.091 V at fast | all five | extracted column |
| retention | at least 5 us | 2315 us, no wrong read | fast | extracted column |
| retention, 16 mismatch samples (256 cells) | at least 5 us | 776 us at the least (776 to 2304 us), no wrong read in any sample | fast | extracted column |
| retention at typical (stretch) | at least 200 us | over 3000 us (every cell held to the last read, so a lower bound) | typ | extracted column |
| read access | at most 8 ns | 6.52 ns, margins 74 mV (one) and 180 mV (zero) | slow | extracted column |
| sense offset sigma | at most 10 mV | 3.44 mV at slow, 3.70 at fs, 4.16 at typ, 4.79 at sf, 5.28 at fast (40 samples a corner); slowest decision 1.75 ns at slow | all five | extracted latch |
| trip point in the array (project row) | within 10 mV | -0.44 mV at typ, -3.79 at slow, 4.51 at fast, 1.77 at sf, -1.09 at fs | all five | extracted latch |
| standby power | at most 1.5 uW | 0.76 uW without the controller | typ | extracted column, array only |
| largest VDD-VNEG (oxide) | at most 1.6 V | 1.58 V at sf, 1.57 V at fast, 1.44 V at typ, 1.30 V at slow and fs; 1.594 V at slow process, 1.32 V, -40 C | all five, and the crossings | extracted column; window bench in CI, crossings by `make crossings` (window) |
| write disturb (datasheet) | none | both data read right after at least 1500 opposite writes at fast and at sf (all 60 reads); 850 writes to the first wrong read of a stored zero at fast on the schematic of the first read path; refresh within 400 writes | fast, sf | extracted column, `make disturb` (outside CI) |

The area of the drawn column is 4947.2 um2 (`column.area_um2`, drawn layout), and the macro is estimated below. The CI log holds the full table at every corner (`build/signoff/asaki/spec/table.md` after `signoff run`). Rows still open are listed in `signoff/pending` with their reasons, and CI prints that list.

## Set-up

The macro needs ngspice 45 with XSPICE and the Icarus Verilog co-simulation library (`ivlng`), Icarus Verilog 13, KLayout 0.30 with its Python module (named by `PYTHON_EXE`), Magic and netgen for the sign-off of the drawn column, Python 3, the IHP SG13G2 PDK under `PDK_ROOT`, and the `signoff` command. `signoff` is the sign-off of this project: only a run whose last line is `SIGNOFF PASS` is signed off. `signoff lock` compares the copy of the locked limits in `signoff/` with `../shared/lock`, so it expects the shared folder beside the project.

Write and read a checkerboard and its inverse on all 256 bits at typical:

    make typ PATTERN=checker

Run the tests of the logic, the bench top modules, the make variables and the bench measurements:

    make test

`make corners SEEDS=20` runs the pattern at every corner and the 20 mismatch samples of the column, and `make retention CORNER=ff VDD=1.32 T=85 HB=6` runs the hold reads of one column. `make column` draws the column into `build/gds/column.gds`, renders `doc/column_layout.png` and writes the reduced netlists of the column and the latch into `build/netlist/`, and `make pex` redraws it and runs the pattern at every corner and the retention benches, which simulate the extracted column in the array. `make trip`, `make disturb`, `make ioff`, `make vneg`, `make holdbias` and `make crossings` run the design benches described below. Every target stops on a variable outside its range, and `JOBS` (default 2) sets the cores that a target uses. `make model`, `make bist` and `make flow` stop with the name of the open item, since those parts are not built yet.

One bench at one corner, without the mismatch samples of the rows that read it, is run as

    signoff sim signoff/asaki.toml retention --corner fast --samples 0 -j 1

## Operation

A write stores one row in four cycles of the 5 ns clock. HOLD opens at the first rising edge and WEN drives the 16 bitlines half a cycle later. The selected WWL falls to ground in cycle 1 and to VNEG in cycle 2, when `wwl_boost` kicks its rail below ground, so that the pMOS write device passes a strong zero. The word line returns to VDD at the start of cycle 3, and half a cycle later WEN falls and HOLD reconnects the bitlines to HB.

A read predischarges every read bitline (RBL) to ground, releases it, and raises the selected RWL one cycle later. A cell that holds zero turns its read device on and charges RBL, and a cell that holds one leaves it near ground. While SAE is low each latch samples VREF onto a local capacitor that matches the read bitline, and the sampling switch opens as SAE rises. One cycle after RWL rises, SAE fires the 16 latches, each of which compares its RBL with its sampled reference, so the kick of its input pair lands equally on both inputs and none reaches the VREF bus. DOUT is registered from the latch outputs at the start of cycle 3. A read margin is measured from the latch's trip point in the array at that corner (`benches/trip_table.inc`), not from VREF.

In hold every WWL is at VDD, every RWL and RBL at ground, and every WBL at HB. The clock may stop only while BUSY is low, and RST_N returns the array to hold without a clock edge.

### Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | in | 5 ns clock |
| RST_N | in | asynchronous reset to hold |
| WE, RE | in | write and read request, sampled on the rising edge (WE wins when both are high); a request made while BUSY is high is ignored |
| ADDR[3:0] | in | row |
| DIN[15:0], DOUT[15:0] | in, out | row data; DOUT is registered on the third rising edge after the one that samples RE |
| BUSY | out | an access is in progress; the clock may stop only while it is low |
| HB[2:0] | in, static | hold-bias tap, code 0 at 0.60 VDD to code 7 at 0.95 VDD in steps of 0.05 VDD; code 6 is the chosen one |
| VREF | analog in | latch reference, 0.07 V below a supply of 1.14 V and 0.15 V above it (`benches/vref_table.inc`) |
| TM_EN, TM_STRESS, WAIT[7:0] | in | retention test mode, not built yet (tie low) |
| TM_DONE, TM_FAILS[8:0], TM_FIRST[7:0] | out | test results, held at 0 until the test mode is built |

## Blocks

| block | file | contents |
|---|---|---|
| gc_cell | `circuits/gc_cell.sp` | MW pMOS 0.15/0.5 um, MR pMOS 0.5/0.13 um, CS cap_cmim 1.4 x 1.4 um (bottom plate on SN) |
| wwl_driver | `circuits/wwl_driver.sp` | input inverter, level shifter to the VNEG rail, last stage on VDD and VNEG |
| wwl_boost | `circuits/wwl_boost.sp` | 116 fF MIM kick capacitor and its five-stage driver, 340 fF fixed MIM on VNEG, reset switch whose gate follows VNEG, clamp diodes to ground |
| rwl_driver | `circuits/rwl_driver.sp` | two inverters, 6 um pull-up |
| write_driver | `circuits/write_driver.sp` | tristate inverter and a long-channel transmission gate to HB |
| hold_ladder | `circuits/hold_ladder.sp` | 20 rhigh units, eight taps, three-level long-channel tree on HB[2:0], 50 fF decoupler |
| rbl_predischarge | `circuits/rbl_predischarge.sp` | nMOS 0.3/0.13 um |
| sense_latch | `circuits/sense_latch.sp` | two-stage StrongARM: VREF sampled onto a 3.35 x 3.35 um local MIM, pMOS input pair 6/0.3 um integrating into two nodes, nMOS-input regenerating stage (cross-coupled 4/0.3 and 2/0.3 um) with reset switches and an equaliser, NOR SR output latch |
| line_buffers | `circuits/line_buffers.sp` | buffers of WEN, HOLD, PDIS and SAE; WEN falls and HOLD closes late |
| column | `circuits/column.sp` | 16 cells, write driver, predischarge and latch; drawn by `scripts/draw_column.py` |
| array | `circuits/array.sp` | 16 columns, 32 row drivers, wwl_boost, hold_ladder, 430 fF MIM on VREF |
| asaki_hold | `circuits/asaki_hold.sp` | the array with its line buffers |
| controller | `rtl/asaki_ctrl.sv` | decode and access timing, 49 flip-flops |

The controller joins the analog macro in every bench through ngspice's d_cosim with Icarus, with 100 ps bridge edges and 1 kOhm on every output. Its clock comes from a gated digital oscillator (`benches/ctrl_bridges.inc`), so that no clock edge costs the analog solver a time step, with a guard breakpoint 30 ps ahead of each edge. The routed netlist of the controller will replace it once the flow exists.

## Design notes

### Write device length

The length of MW was chosen from its off current at fast, 1.32 V and 85 C, with gate and storage node at VDD and the bitline at 0 V or at 0.85 VDD (`make ioff`, schematic):

| L (um) | 0.13 | 0.2 | 0.3 | 0.5 | 0.7 | 1.0 | 1.5 | 2.0 | 3.0 |
|---|---|---|---|---|---|---|---|---|---|
| I_off, bitline at 0 V (pA) | 705 | 428 | 236 | 119 | 80 | 54 | 36 | 27 | 18 |
| I_off, bitline at 0.85 VDD (pA) | 312 | 340 | 218 | 116 | 78 | 53 | 35 | 27 | 18 |

The halo implants show at short lengths, where 0.2 um leaks more than 0.13 um with the bitline at the hold bias. Above 0.3 um the off current falls as 1/L. MW is 0.5 um long. A 1 um device would halve the off current, but the channel charge that it releases when the word line returns from VNEG lifts a written one 0.25 V above VDD at fast (1.57 V on MR's gate oxide) and doubles the data-dependent load on VNEG. In the hold runs at fast the stored one is limited by MR's gate leakage rather than by MW, so the longer device buys little retention.

### Hold bias

Single-cell hold runs at fast (schematic, scratch decks that are not kept in the project) showed that the stored one decays through the gate leakage of MR into RWL and RBL at ground, and that only a bias close to VDD lets MW feed it back. With HB at 0.9 VDD the one is at 1.14 V after 100 us and the zero at 0.29 V; at 0.95 VDD the one holds at HB but the zero reaches 0.69 V by 100 us. Code 6 (0.90 VDD) is the chosen code. The retention bench writes zeros to rows 0 to 7 and ones to rows 8 to 15 of one column and reads all sixteen cells after 4, 100, 1000 and 3000 us of hold. Each cell's retention ends where its margin from the latch's trip point crosses 60 mV, interpolated in log time, or at a wrong read before that, and the figure is the earliest cell. The stored one sets it at fast, where it decays through MR's gate leakage, while the zero keeps several hundred millivolts of margin.

### Hold-bias ladder

During hold every WBL is parked at HB through a long-channel transmission gate in its write driver. HB comes from a string of twenty equal rhigh units whose eight taps, 0.60 to 0.95 VDD in steps of 0.05 VDD, are selected by a three-level transmission-gate tree on HB[2:0]. The string draws 0.59 uA at 1.2 V and 27 C (0.99 uA at fast). The tap resistance is 119 to 528 kOhm at typical and up to 801 kOhm at slow. A 50 fF MIM decoupler is enough, because in hold the sixteen parked bitlines add 180 to 320 fF to HB, and a larger one only slows the recovery. The design bench `holdbias` (`make holdbias`, schematic, every code at the five corners and at ss and ff with the other supply end) gives these results, and the crossings below add five more cases:

| figure | budget | worst over codes and runs |
|---|---|---|
| HB error 1 us after a 16-row checkerboard burst | 20 mV | 4.0 mV (ss, 1.32 V, -40 C); 14.4 mV with each WBL at its 20 fF budget |
| tap passed by tree and park switch at slow and cold | every tap | every tap, within 1 mV |
| WBL settling to within 20 mV | 2 ns | 0.75 ns (slow, full swing) |
| write driver current with WEN low and HOLD high | | 0.04 nA at typ, 3.4 nA at fast |

The stress hold of the test mode needs nothing more from the driver: HOLD open and WEN on with zero data holds WBL at ground.

### Negative word line

The kick is 0.21 VDD with the kick and fixed capacitors both MIM, so the ratio does not move with the MIM corner. Two diodes to ground hold VNEG at the hot corners. The design bench `vneg` (`make vneg`, schematic, one write pulse on a row of 16 cells holding zeros or ones) gives these levels, worst over the two data words:

| process, supply, temperature | VNEG (V) | VDD-VNEG (V) | change between 0x0000 and 0xFFFF |
|---|---|---|---|
| ss, 1.32 V, -40 C | -0.273 | 1.593 | 4.3 mV (1.6 %) |
| sf, 1.32 V, -40 C | -0.268 | 1.588 | 4.6 mV (1.7 %) |
| fs, 1.32 V, -40 C | -0.266 | 1.586 | 4.5 mV (1.7 %) |
| ff, 1.32 V, -40 C | -0.258 | 1.578 | 4.7 mV (1.8 %) |
| ff, 1.32 V, 85 C | -0.251 | 1.571 | 2.8 mV (1.1 %) |
| ss, 1.08 V, -40 C | -0.224 | 1.304 | 3.6 mV (1.6 %) |

The word line falls to 10 % within 0.34 ns in every case. The price is V0 at slow, 0.42 V for a zero written over a zero and 0.46 V in a write cut by reset against the 0.35 V budget (window bench, extracted column), which still leaves a window of 0.69 V. A zero written over a one ends at 0.43 V at slow, and VREF is lowered to 0.07 V at the low supply so that it still reads right.

### Sense latch

The latch is a two-stage StrongARM. A pMOS input pair (6/0.3 um, 1.8 um2 of gate) under a current-limiting tail integrates into two nodes, which drive the input devices (3/0.5 um) of an nMOS-input regenerating stage with both cross-coupled pairs (4/0.3 um nMOS, 2/0.3 um pMOS) and its reset switches. The input pair never stacks with a cross-coupled pair, so it stays saturated at ss, 1.08 V and -40 C, and the mismatch of the second stage reaches the input divided by the gain of the first. A pMOS on SAE equalises the two sources of the regenerating pair in reset, because in the drawing they carry 11 fF of wire each and otherwise kept the last decision into the next read. Buffers keep the NOR SR latch that holds Q off the regenerating nodes. No current flows after the decision or in reset.

The input pair kicks both inputs up by about 0.45 V while it integrates, and RBL floats during a read. VREF is therefore sampled onto a local MIM that matches the read bitline, through a 0.3/0.13 um switch that opens as SAE rises and closes only after the tail has been emptied, with a half-size dummy on RBL. The kick stays common mode, the other latches' kicks never reach this latch's decision, and the 430 fF VREF bus moves under 1 mV. The trip point moves about 30 mV for each um of the MIM's side, and the MIM (3.35 by 3.35 um) is sized on the extracted latch against the drawn bitline, whose RBL carries 22 fF of wire (11 fF of it inside the latch) against 10 fF on the local node.

The trip point is RBL minus VREF at the victim's decision boundary with the other 15 latches reading ones, zeros and alternating. Its values are kept in `benches/trip_table.inc`, and CI checks them in the project row `trip`. `make trip` adds a run with the other latches idle and prints the shift that they cause. The offset bench bisects RBL against the sampled reference on a floating RBL of the column's capacitance, preset through a kit switch and released before SAE. A trial still between the rails 2.5 ns after SAE lies inside the latch's metastable window (about 0.1 mV at slow), and both bisections end on it. The drawn latch decides more slowly than its schematic, because of the wire on its inner nodes (open item `latch_decision`). Figures on the extracted latch from the CI run (trip bench one run a corner, offset bench 40 samples a corner with sigma as signoff takes it, over n - 1, and the decision of the slowest sample), with the shift from `make trip`:

| corner | trip point, worst background (mV) | shift by the other 15 latches (mV) | offset sigma, 40 samples (mV) | decision (ns) |
|---|---|---|---|---|
| typ | -0.44 | 0.71 | 4.16 | 1.23 |
| slow | -3.79 | 0.47 | 3.44 | 1.75 |
| fast | 4.51 | 0.23 | 5.28 | 0.95 |
| sf | 1.77 | -0.24 | 4.79 | 1.08 |
| fs | -1.09 | 0.71 | 3.70 | 1.44 |

### Write disturb and refresh

During back-to-back writes to other rows WBL sits at the data rail. WEN drives WBL for 16.7 ns of each 20 ns write (16.9 ns at sf): it leads the falling word line by 2.5 ns and stays 3.9 ns after it has risen again, which is the half-cycle grid of the controller and keeps the release order of R3. HOLD is high for only 2.5 ns between writes, shorter than its late-close chain, so HB never reaches the bitline during a burst. The disturb bench (`make disturb`, one column) writes a row once, writes the opposite word to another row back to back, and reads the first row after every 25 writes, up to 60 reads (1500 writes), and stops at the first wrong read:

| run | stored zero | stored one |
|---|---|---|
| fast, drawn column extracted (`make disturb`) | all 60 reads right, at least 1500 writes | all 60 reads right, at least 1500 writes |
| sf, drawn column extracted (`make disturb`) | all 60 reads right, at least 1500 writes | all 60 reads right, at least 1500 writes |
| fast, schematic of the first read path with the estimated bitline | 850 writes to the first wrong read (right after 825) | no figure |
| sf, schematic of the first read path with the estimated bitline | right after at least 850 | right after at least 850 |

The drawn column's figures are lower bounds from one nominal run a corner, without mismatch, on Magic's netlist as it is (before the reduction described under Drawn column). Every row must be rewritten within 400 writes to other rows of the macro, half of the lowest figure measured in any version (850 at fast on the schematic), and within the hold retention. At 20 ns a write, 400 writes are 8 us of continuous writing.

### Drawn column

`scripts/draw_column.py` draws the column from the kit's PCells into `build/gds/column.gds` (`make column`). The sixteen cells sit at a 3.0 um pitch, with WWL and RWL across on Metal3, WBL and RBL along the column on Metal2, a body tap in every cell and the MIM top plates joined on TopMetal1 at VSS. Metal4 at VSS under each plate cuts the coupling between neighbouring storage nodes to 0.27 fF. The write driver sits above the cells, the predischarge and the latch below them. The latch is its own cell, drawn as one half and its mirror image with partner nets strapped across, and its input pair and both cross-coupled pairs are cross-quads with dummies at both ends.

![column layout](doc/column_layout.png)

`signoff/column.toml` checks DRC and LVS of the column and of the latch and runs the column bench on the extracted column at typ, slow and fast, and `signoff/asaki.toml` simulates the extracted column and latch in every macro bench and in the trip and offset benches. For those benches `make column` takes Magic's netlist (from `signoff extract`) and leaves out the 16 dummies whose four terminals sit on one net (`scripts/drop_dummies.py`): they carry no current and hold no charge between nodes, so the nominal window, retention, access and trip figures of the CI run of 5b753f9 are those of the CI run on Magic's netlist to every digit that signoff prints, and standby to five digits; the mismatch spread is the same, though each sample draws anew because the dummies no longer take draws. The column goes from 117 to 101 devices and the latch from 72 to 56. The drawn cells keep their dummies. Parallel fingers stay apart, because the kit draws the width and length spread once an instance, and merging them into `m` widened the offset sigma by a quarter (doc/failures.rst). `signoff/asaki.toml` names the reduced netlists as the cells' `extracted` netlists, and `signoff/column.toml` keeps judging the column on Magic's netlist as it is. The extracted RBL carries 22.1 fF of wire (11.0 fF of it inside the latch) and WBL 17.0 fF, where the first schematic estimate was 7.2 fF. `circuits/column_wire.sp` keeps the drawn wire outside the latch for the benches that load a latch with a modelled bitline. The column's area is 4947.2 um2 (24.5 by 201.6 um), of which the latch takes 2710.5 um2 (22.8 by 118.8 um), from signoff's `column.area_um2` and `sense_latch.area_um2` (drawn layout). The write driver and the latch are wider than the cell pitch, so sixteen columns side by side would take about 79,000 um2 plus the row drivers, the boost and the ladder, an estimate and not a drawn figure. The planted layout fault leaves out the Metal2 bridge of RBL between the cells and the predischarge, and LVS of the column catches it.

### Crossings

The design benches were run once at the crossings that the specification's ranges allow, outside CI (`make crossings`, drawn column and latch extracted, corners in `benches/crossings.toml`). The window, retention, access, trip and offset figures are from this version of the design; the hold-bias and VNEG figures come from the schematic blocks, which have not changed since they were run:

| crossing | process, supply, temperature, passives | window (V) | retention (us) | read access (ns), margins one and zero (mV) | trip point, worst background (mV) | shift by the other latches (mV) | offset sigma, 10 samples (mV) | HB error after a burst (mV) | VDD-VNEG, worst data (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hv_cold | ss, 1.32 V, -40 C, wcs | 0.954 | over 3000 | 5.94, 157 and 848 | -3.28 | 0.94 | 5.77 | 4.0 | 1.594 |
| ff_lv_hot | ff, 1.08 V, 85 C, bcs | 0.849 | 670 | 6.14, 83 and 635 | 4.63 | 0.93 | 6.99 | 0.1 | 1.291 |
| ff_cold | ff, 1.32 V, -40 C, bcs | 1.083 | 2804 | 5.69, 165 and 722 | 2.01 | 0.70 | 6.46 | 0.2 | 1.580 |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 0.691 | over 3000 | 6.52, 74 and 144 | 0.04 | 0.59 | 5.34 | 0.2 | 1.294 |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 1.094 | 2443 | 5.80, 166 and 644 | 0.60 | 0.23 | 7.38 | 1.6 | 1.582 |

Every window and trip figure lies within its row, every access read right, and the other latches move the trip point by under 1 mV, so the column-level benches may keep only the latch that they read. The offset sigma reaches 7.4 mV over 10 samples at ff with wcs passives, under the 10 mV limit and over the 6 mV aim. Retention at the crossings read every cell right before its crossing. It is shortest at ff, 1.08 V and 85 C (670 us), where the lower VREF of the low supply leaves a stored one less margin, and the ss crossings hold every cell to the last read at 3000 us (a lower bound).

## Bench times

The CI run on a clean clone of commit 5b753f9 took 42 minutes of wall time on 8 cores. The CPU time of each ngspice run (one thread each) was read from the process table every 2 s while it ran, so a run is under-read by up to 2 s, which matters only for the offset bench, whose 200 runs also took 21.7 minutes of wall time in all:

| bench | what it runs | runs in CI | CPU of one run | CPU in CI |
|---|---|---|---|---|
| pattern | whole macro with 16 extracted columns, 64 accesses, step cap 250 ps | 5 | 16.5 to 17.9 min | 86.9 min |
| retention | one extracted column, 16 writes and 64 reads over 3 ms | 18 | 2.6 to 3.9 min | 59.1 min |
| column | one extracted column, 32 row drivers, 64 accesses | 20 | 2.4 to 3.2 min | 58.0 min |
| trip | 16 extracted latches, three bisections | 5 | 6.2 to 6.8 min | 32.2 min |
| offset | one extracted latch, bisection of up to 12 steps | 200 | 3 to 8 s | 17.8 min (21.7 min wall) |
| window | one extracted column with neighbour cells on the written rows | 5 | 1.6 to 1.7 min | 8.2 min |
| standby | whole macro, 16 writes, 8 us | 1 | 4.7 min | 4.7 min |
| access | one extracted column, 21 accesses | 1 | 0.9 min | 0.9 min |
| column (drawn), `signoff/column.toml` | Magic's netlist of the column at typ, slow and fast | 3 | 3.4 to 3.6 min | 10.6 min |

The ngspice runs take about 282 CPU-minutes (with the offset bench's wall time), against the 200 that a 2-core machine allows within CI's 120 minutes (open item `ci_budget`); the drawing, extraction, DRC, LVS, Icarus runs and tests of CI were not timed. The PSP model's evaluation is about three quarters of a macro run (a `perf` profile of the pattern run at slow, not kept), so the time follows the number of devices and time steps. The bench clock no longer reaches the analog solver, which took 30 to 44 % of the time steps out of every co-simulated bench, and the shorted dummies of the drawn column are left out of the simulated netlist. The simulated column still has 101 devices against its schematic's 86 (the latch 56 against 41), because its matched devices are drawn as separate fingers, and merging those into `m` widened the mismatch (doc/failures.rst).

## Directory

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `rtl/` | the controller |
| `benches/` | ngspice decks, their includes, the SystemVerilog bench tops run through d_cosim, and the configuration of the crossings |
| `scripts/` | drawing of the column and its figure, reduction of its extracted netlist, build of the bench tops, RTL test runner, post-processing of the window and retention figures, checks of the make variables |
| `tests/` | Icarus tests of the controller and bench tops, tests of the offset and trip bisections, of the post-processing, of the decoded error counts, of the netlist reduction and of the make variables; `tests/cases/` holds the planted layout fault and the netlist reduction's test cell |
| `signoff/` | the sign-off configurations of the macro and of the drawn column, the copies of the locked limits and the list of open items |
| `doc/` | the design review table, the notes on design failures and the layout figure (generated by `make column`) |
