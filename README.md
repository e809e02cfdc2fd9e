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

The figures of the macro, each with its limit, corner, source (model, schematic or extracted) and the run that made it, are in the datasheet (`doc/datasheet.rst`), with plots of the read margin against hold time and of the HB code sweep. Every bench of `signoff/asaki.toml` simulates the drawn column and its latch as extracted by signoff's Magic run (wire capacitance, layout of `make column`) and reduced (see Drawn column), and the other blocks as schematics, with the word-line wire estimated in the array. Both configurations integrate with the trapezoidal rule, except the retention and trip benches and the long-hold reference built from the retention deck, which set gear. Of the design runs outside CI that this README and the datasheet name, `make vneg`, the victim bench's supply and temperature sweeps and the recovery bench ran on the present circuit, the first two with the trapezoidal rule and the recovery bench with gear, which it sets. The others (the crossings, standby at five corners, the HB code sweep, and those that name an earlier circuit) ran with gear on the circuit before the second kick's divider was precharged to VDD (commit ad17360 and earlier) and were not rerun; gear had moved the CI figures of the benches that write the array by up to 20 mV (the victim zero's margin at ss_bcs, where gear had been high; doc/failures.rst). The CI log holds the full table at every corner (`build/signoff/asaki/spec/table.md` after `signoff run`). Items still open are listed in `signoff/pending` with their reasons, and CI prints that list.

## Set-up

The macro needs ngspice 45 with XSPICE and the Icarus Verilog co-simulation library (`ivlng`), Icarus Verilog 13, KLayout 0.30 with its Python module (named by `PYTHON_EXE`), Magic and netgen for the sign-off of the drawn column, Python 3, the IHP SG13G2 PDK under `PDK_ROOT`, and the `signoff` command. `signoff` is the sign-off of this project: only a run whose last line is `SIGNOFF PASS` is signed off. `signoff lock` compares the copy of the locked limits in `signoff/` with `../shared/lock`, so it expects the shared folder beside the project.

Write and read a checkerboard and its inverse on all 256 bits at typical:

    make typ PATTERN=checker

Run the tests of the logic, the bench top modules, the make variables and the bench measurements:

    make test

A bench target on a fresh clone first draws and extracts the column (`make column`), since every bench simulates it. `make corners SEEDS=20` runs the pattern at every corner and the 20 mismatch samples of the column (about 60 CPU-minutes, from the CI bench times below). `make retention CORNER=ff VDD=1.32 T=85 HB=6` runs the hold reads of one column; a corner given alone runs at its own supply and temperature, and HB left out runs the chosen code. `make column` draws the column into `build/gds/column.gds`, renders `doc/column_layout.png` and writes the reduced netlists of the column and the latch into `build/netlist/`, and `make pex` redraws it and runs the pattern at every corner and the retention benches at fast and typ, which simulate the extracted column in the array (about 43 CPU-minutes). `make model` runs the model bench at the six corners. `make hbsweep` runs the long-hold retention of codes 3 to 7 at fast, typ and slow (about 70 CPU-minutes). `make trip`, `make disturb`, `make ioff`, `make vneg`, `make holdbias` and `make crossings` run the design benches described below. Every target checks its variables when make reads the Makefile, so a value outside its range stops it before anything is built, and `JOBS` (default 2) sets the cores that a target uses. `make bist` runs the test-mode bench in Icarus (about 17 CPU-s). `make flow` takes the controller through the OpenROAD flow and leaves its routed netlist in `build/netlist/asaki_ctrl.spice` (about 2.7 CPU-minutes), which `make standby` needs for the standby bench at the five corners. `make hbrecovery` runs the recovery of HB after a stress hold at slow and fast, and `make plots` redraws the datasheet's plots from the runs of `make hbsweep` and `make model`.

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
| BUSY | out | an access or a retention test is in progress; the clock may stop only while it is low |
| HB[2:0] | in, static | hold-bias tap, code 0 at 0.60 VDD to code 7 at 0.95 VDD in steps of 0.05 VDD; code 6 is the chosen one |
| VREF | analog in | latch reference, 0.15 V at every supply from 1.08 to 1.32 V (`benches/vref_table.inc`) |
| TM_EN | in | starts a retention test on a rising edge that samples it high while BUSY and TM_DONE are low |
| TM_STRESS | in | stress hold in place of the hold, static from TM_EN to TM_DONE |
| WAIT[7:0] | in | hold of WAIT x 1024 cycles, static from TM_EN to TM_DONE; 0 reads straight after the writes |
| TM_DONE | out | the test has ended; falls on the first rising edge that samples TM_EN low |
| TM_FAILS[8:0] | out | failing bits of the last test, 0 to 256 |
| TM_FIRST[7:0] | out | {row, column} of the first failing bit, rows ascending and then columns ascending from DOUT[0]; 0 when TM_FAILS is 0 |

### Retention test

The retention test writes a checkerboard to the 16 rows (0xAAAA to even rows and 0x5555 to odd rows), holds, reads the rows back and counts the bits that differ from the checkerboard. Every write and read has the normal four-cycle timing, back to back, so the write and read phases take 64 cycles each. A test starts on a rising edge that samples TM_EN high while BUSY and TM_DONE are low. From that edge until TM_DONE rises, BUSY is high and WE and RE are ignored. TM_STRESS and WAIT must be static from TM_EN to TM_DONE, and are taken on the edge after the last write.

| state | length (cycles) | array |
|---|---|---|
| write | 64 | 16 writes, rows 0 to 15 |
| hold | WAIT x 1024 | every WBL at HB |
| stress hold | WAIT x 1024 | HOLD open, WEN on, WDATA zero, every WWL at VDD, so every WBL is at ground |
| recovery | 384, after a stress hold only | hold, while HB returns to its tap |
| read | 64 | 16 reads, rows 0 to 15 |

WAIT = 0 skips the hold. A stress hold is entered and left in the order of a write: the edge after the last write clears WDATA and opens HOLD, and WEN turns on at the next falling edge. At the end WEN turns off on a falling edge, and HOLD closes with it behind the line buffers. The first read starts WAIT x 1024 cycles plus 7.5 ns after HOLD closes at the end of the last write, and after a stress hold 1927.5 ns later than that.

DOUT of each read is compared with the checkerboard on the edge that ends the read. TM_DONE rises on the edge that ends the last read, as BUSY falls, and falls on the first rising edge that samples TM_EN low. TM_FAILS and TM_FIRST are cleared when a test starts and keep their values until the next test or RST_N. RST_N in any state returns the array to hold without a clock edge and clears the results. If TM_EN is still high when RST_N rises, a new test starts.

A tester runs the test at WAIT = 1, which is 5.12 us, the retention limit, and up to WAIT = 255, which is 1.31 ms. The test counts wrong reads, while retention ends at 60 mV of margin, so a margin screen runs it at the nominal VREF and again with VREF moved 60 mV up and 60 mV down. A stored zero that fails with VREF up, or a stored one that fails with VREF down, has less than 60 mV of margin. With TM_STRESS every WBL is at ground through the hold, so a stored one also leaks through its write device, and the hold becomes a leakage screen.

## Blocks

| block | file | contents |
|---|---|---|
| gc_cell | `circuits/gc_cell.sp` | MW pMOS 0.15/0.5 um, MR pMOS 0.5/0.13 um, CS cap_cmim 1.4 x 1.4 um (bottom plate on SN) |
| wwl_driver | `circuits/wwl_driver.sp` | input inverter, level shifter to the VNEG rail, last stage on VDD and VNEG |
| wwl_boost | `circuits/wwl_boost.sp` | first kick (66 fF MIM and its five-stage driver, with the divider's plate), 340 fF fixed MIM on VNEG, second kick (294 fF MIM) ramped until a comparator on a MIM divider, precharged to VDD and dropped by a switched plate, stops it, reset switch whose gate follows VNEG, clamp diodes to ground |
| rwl_driver | `circuits/rwl_driver.sp` | two inverters, 6 um pull-up |
| write_driver | `circuits/write_driver.sp` | tristate inverter and a long-channel transmission gate to HB |
| hold_ladder | `circuits/hold_ladder.sp` | 20 rhigh units, eight taps, three-level long-channel tree on HB[2:0], 50 fF decoupler |
| rbl_predischarge | `circuits/rbl_predischarge.sp` | nMOS 0.3/0.13 um |
| sense_latch | `circuits/sense_latch.sp` | two-stage StrongARM: VREF sampled onto a 2.7 x 2.7 um local MIM and a drawn comb, pMOS input pair 6/0.3 um integrating into two nodes, nMOS-input regenerating stage (cross-coupled 4/0.3 and 2/0.3 um) with reset switches and an equaliser, NOR SR output latch |
| line_buffers | `circuits/line_buffers.sp` | buffers of WEN, HOLD, PDIS and SAE; WEN falls and HOLD closes late |
| column | `circuits/column.sp` | 16 cells, write driver, predischarge and latch; drawn by `scripts/draw_column.py` |
| array | `circuits/array.sp` | 16 columns, 32 row drivers, wwl_boost, hold_ladder, 430 fF MIM on VREF |
| asaki_hold | `circuits/asaki_hold.sp` | the array with its line buffers |
| controller | `rtl/asaki_ctrl.sv` | decode, access timing and the retention test mode, 94 flip-flops (99 once Yosys encodes the test states one-hot); 1057 cells once routed (`make flow`) |

The controller joins the analog macro in every bench through ngspice's d_cosim with Icarus, with 100 ps bridge edges and 1 kOhm on every output. Its clock comes from a digital oscillator (`benches/ctrl_bridges.inc`), so that no clock edge costs the analog solver a time step, with a guard breakpoint 30 ps ahead of each edge. The frequency of both oscillators follows the deck's clock_on level. At VDD they run at 200 MHz, and in a hold the deck sets a level whose half period ends exactly on the first edge after the hold, so that neither runs an event there. A gated oscillator had cost about 0.7 CPU-s for each millisecond of hold. The standby bench simulates the routed controller in the kit's standard cells instead (see Standby power).

## Design notes

### Write device length

The length of MW was chosen from its off current at fast, 1.32 V and 85 C, with gate and storage node at VDD and the bitline at 0 V or at 0.85 VDD (`make ioff`, schematic):

| L (um) | 0.13 | 0.2 | 0.3 | 0.5 | 0.7 | 1.0 | 1.5 | 2.0 | 3.0 |
|---|---|---|---|---|---|---|---|---|---|
| I_off, bitline at 0 V (pA) | 705 | 428 | 236 | 119 | 80 | 54 | 36 | 27 | 18 |
| I_off, bitline at 0.85 VDD (pA) | 312 | 340 | 218 | 116 | 78 | 53 | 35 | 27 | 18 |

The halo implants show at short lengths, where 0.2 um leaks more than 0.13 um with the bitline at the hold bias. Above 0.3 um the off current falls as 1/L. MW is 0.5 um long. A 1 um device would halve the off current, but the channel charge that it releases when the word line returns from VNEG lifts a written one 0.25 V above VDD at fast (1.57 V on MR's gate oxide) and doubles the data-dependent load on VNEG. At fast the stored zero, leaking up through MW towards HB, sets retention, so a 1 um device would lengthen it, but the nominal retention at fast is already more than 300 times its limit.

### Hold bias and retention

In hold two leaks set retention, and HB trades one against the other. A stored zero leaks up through MW towards HB, so a lower HB holds it longer. A stored one leaks down through MR's gate into RWL and RBL at ground, and MW feeds it back from HB only where MW conducts enough, which it does at fast and hot. At fast a stored one therefore settles near HB, and HB must stay high enough for the one to keep MR off when RWL rises. Which datum ends retention depends on the corner. At fast and sf the stored zero sets it, leaking up towards HB until its read current no longer lifts RBL 60 mV past the trip point. At typ and at the cold corners (slow, fs) MW's feed dies away and the stored one sets it, falling below HB through MR's gate until its RBL comes within 60 mV of the trip point.

The retention bench writes zeros to rows 0 to 7 and ones to rows 8 to 15 of one column and reads all sixteen cells in every round. Its rounds come at 250, 1000, 1240, 1540 and 1910 us of hold (`benches/retention_clock.inc`, written by `scripts/retention_schedule.py`), so that the nominal crossing at fast lies between two reads within a hold ratio of 1.25. Between rounds the bench clock and its guard oscillator are stopped, not gated, so a hold costs only the analog steps of the held column. A cell's retention ends where its margin from the latch's trip point falls below 60 mV, interpolated in log time only between two reads within a hold ratio of 1.25, or at a wrong read before that. Where the bracket is wider, the bench prints the last hold at which every cell still read right with 60 mV as a lower bound (`retention_bound = 1`). The figure is the earliest cell, and `retention_row` and `retention_datum` name the row and the stored value that set it. The project row `retention_bracketed` fails when the nominal figure at fast is only a bound.

Retention at the cold corners ends after tens of milliseconds, where a read of all sixteen cells every 1.25 in hold time would cost hours. The long-hold bench `retention_long` (`scripts/retention_reference.py`, outside CI) reads two cells, the zero in row 5 and the one in row 8, which set retention in the sixteen-cell runs. It reads them at a hold ratio of 2 from 1 us to 1 s, and then again in a second run at a ratio of 1.092 around the first crossing, with its time step capped at 0.1 % of that bracket. A cap of 10 us everywhere moved the figure at typ by 0.02 %, while caps of 74 us and 1 ms in the fine run moved it by 1.1 and 4.6 % (`retention_long` at typ on an earlier drawing of the local reference, with VREF at 0.40 V, runs not kept). The model bench uses the same bench as its transistor reference, with the fine reads placed first around the model's prediction; a crossing outside them sends it back to the coarse pass. The figures of code 6 at the six corners, from the model bench of the CI run, are in the datasheet's Retention table.

The code was chosen by `make hbsweep`, which runs the long-hold bench for codes 3 to 7 at fast, typ and slow and prints the retention of each code and corner (`scripts/retention_sweep.py`). One code serves every corner, so the chosen code is the one whose worst corner holds longest. Every crossing below is bracketed within a hold ratio of 1.092, and in each run the other cell still read right at 1 s:

| HB code (tap) | fast (us) | typ (us) | slow (us) | worst (us) |
|---|---|---|---|---|
| 3 (0.75 VDD) | 577, one | 8352, one | 128771, one | 577 |
| 4 (0.80 VDD) | 589, one | 8356, one | 129122, one | 589 |
| 5 (0.85 VDD) | 693, one | 8397, one | 129527, one | 693 |
| 6 (0.90 VDD) | 1656, zero | 8710, one | 129788, one | 1656 |
| 7 (0.95 VDD) | 209, zero | 12855, one | 130306, one | 209 |

Codes 3 to 5 lose the stored one at fast within a millisecond, because it settles near HB and turns MR on when RWL rises, and code 7 loses the zero at fast within 209 us. Code 6 holds longest at its worst corner and is the chosen code (`benches/vref_table.inc`). The sweep ran outside CI with gear on the circuit of commit a3f341f, before the second kick's divider was precharged to VDD, and was not rerun, with VREF at 0.15 V, and its output was not kept beyond this table and the datasheet's plot. At typ the stored one sets retention for every code, at more than 40 times the stretch row's 200 us.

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

The first kick is about 0.2 VDD, with the kick and fixed capacitors both MIM, so the ratio does not move with the MIM corner, and two diodes to ground hold VNEG at the hot corners. A kick that is a fixed share of VDD is bound by the oxide at 1.32 V and -40 C and is too small at 1.08 V, so a second kick ramps VNEG further until a pMOS comparator stops it. The comparator's gate sits on a MIM divider that is precharged to VDD outside boost; at the start of boost a plate of the divider falls from VDD to ground, which takes the gate down by about 0.41 VDD, and VNEG's share takes it down by about 0.36 of VNEG's fall. The comparator turns on at a level of VDD-VNEG that tracks the pMOS threshold and falls a little with the supply. Only the supply and MIM ratios set that level, so it does not move with the hold ladder or HB. At low supply and cold the level lies beyond the first kick; at typical, hot or high supply it does not, and the second kick adds nothing. The plate's fall also reaches VNEG through the divider and is part of the first kick.

The design bench `vneg` (`make vneg`, schematic, one write pulse on a row of 16 cells holding zeros or ones, with the configuration's trapezoidal rule) gives VDD-VNEG, worst of the two data words:

| process, temperature | 1.08 V | 1.14 V | 1.2 V | 1.26 V | 1.32 V |
|---|---|---|---|---|---|
| ss, -40 C | 1.450 | 1.475 | 1.503 | 1.537 | 1.585 |
| ss, bcs passives, -40 C | 1.477 | 1.503 | 1.524 | 1.552 | 1.583 |
| fs, -40 C | 1.427 | 1.448 | 1.472 | 1.511 | 1.567 |
| tt, -40 C | 1.365 | 1.399 | 1.441 | 1.497 | 1.567 |
| ss, 27 C | 1.363 | 1.400 | 1.444 | 1.502 | 1.570 |
| tt, 27 C | 1.299 | 1.356 | 1.424 | 1.495 | 1.563 |
| sf, 85 C | 1.283 | 1.352 | 1.420 | 1.489 | 1.556 |
| ff, 85 C | 1.273 | 1.342 | 1.410 | 1.478 | 1.546 |

The run covered the five processes and ss with bcs passives at -40, 27 and 85 C, and no case exceeds 1.585 V. In 20 mismatch samples at ss, fs and ss with bcs passives (-40 C, at 1.08, 1.2, 1.26 and 1.32 V) the largest is 1.599 V (ss with bcs passives, 1.32 V), within 1 mV of the 1.6 V limit, and the sigma at most 11.2 mV. VNEG moves at most 3.9 mV (1.7 %) between 0x0000 and 0xFFFF words, and the word line falls to 10 % within 0.34 ns in every case. The crossings' vneg runs (`make crossings`) give at most 1.585 V (ss, 1.32 V, -40 C). These runs were made on the present circuit outside CI and their folders were not kept. A zero written over a one ends at 0.30 V at slow before its neighbours are written (window bench in CI), and stands at 0.41 V once both neighbouring rows have been written to one, where it keeps 291 mV of read margin (victim bench in CI). The same zero written 100 ns after a write of 0x0000, when HOLD has reconnected sixteen grounded bitlines to HB, reads right on the whole macro at slow and ss_bcs, with VDD-VNEG 1.457 and 1.477 V in its write (row `victim_gap` in CI). A write cut by reset in its boost cycle ends at 0.37 V (open item `budget_v0_slow`).

### Sense latch

The latch is a two-stage StrongARM. A pMOS input pair (6/0.3 um, 1.8 um2 of gate) under a current-limiting tail integrates into two nodes, which drive the input devices (3/0.5 um) of an nMOS-input regenerating stage with both cross-coupled pairs (4/0.3 um nMOS, 2/0.3 um pMOS) and its reset switches. The input pair never stacks with a cross-coupled pair, so it stays saturated at ss, 1.08 V and -40 C, and the mismatch of the second stage reaches the input divided by the gain of the first. A pMOS on SAE equalises the two sources of the regenerating pair in reset, because in the drawing they carry 11 fF of wire each and otherwise kept the last decision into the next read. Buffers keep the NOR SR latch that holds Q off the regenerating nodes. No current flows after the decision or in reset.

The input pair kicks both inputs up by about 0.45 V while it integrates, and RBL floats during a read. VREF is therefore sampled onto a local node that matches the read bitline, through a 0.3/0.13 um switch that opens as SAE rises and closes only after the tail has been emptied, with a half-size dummy on RBL. The kick stays common mode, the other latches' kicks never reach this latch's decision, and the 430 fF VREF bus moves under 1 mV. RBL is mostly wire (22.7 fF of its 33.8 fF at typ, 11.7 fF of it inside the latch), while a MIM moves 10 % with the capacitor corner. The local node therefore carries a 2.7 by 2.7 um MIM and a drawn Metal2 to Metal5 comb of 2 by 2 um, which with the switch and the node's own wire give it 32.9 fF at typ, 33.9 fF at slow and 31.9 fF at fast against RBL's 34.0, 34.2 and 33.6 fF (small-signal, extracted column, scratch AC runs that were not kept). With the MIM alone matched at typ, the trip point spread 15 mV from slow to fast (trip bench on the extracted column with the earlier 3.35 um MIM). The schematic latch cannot carry the comb, since an ideal capacitor fails LVS, so the schematic alone is off balance (+53 mV at typ on the offset bench's network, a scratch run that was not kept), and every bench simulates the extracted latch.

The trip point is RBL minus VREF at the victim's decision boundary with the other 15 latches reading ones, zeros and alternating. The trip bench bisects the latch of the extracted column as every macro bench simulates it, with its RBL preset through a kit switch that reaches the column's inner net by its flattened name, within a bracket of 15 mV and seven halvings. The other 15 latches sit on stand-in bitlines, because on extracted columns they moved the trip point by 0.0002 mV at typ (one scratch run, not kept) for 75 % more CPU. The values are kept in `benches/trip_table.inc`, and CI checks them in the project row `trip`. `make trip` adds a run with the other latches idle and prints the shift that they cause. The offset bench bisects RBL against the sampled reference on a floating RBL of the column's capacitance, preset through a kit switch and released before SAE. A trial still between the rails 2.5 ns after SAE lies inside the latch's metastable window (about 0.1 mV at slow), and both bisections end on it. The drawn latch decides more slowly than its schematic, because of the wire on its inner nodes (open item `latch_decision`). The trip points, the offset sigma over 40 samples (taken over n - 1, as signoff takes it) and the decision of the slowest sample at each corner are in the datasheet.

VREF is one value, 0.15 V, at every supply from 1.08 to 1.32 V, set low because a stored one leaves RBL within about 20 mV of ground at SAE at every corner and supply, while the weakest zero, one written over a one whose two neighbouring rows are then written to one (the victim bench), lifts RBL far higher once the second kick has written it. A one therefore keeps 128 to 145 mV of margin wherever it is read, and the victim zero keeps more than that at every corner and supply run. The victim bench at the six corners and at 1.14, 1.2, 1.26 and 1.32 V (`signoff sim signoff/asaki.toml victim --at vdd=...`, extracted column, outside CI with the trapezoidal rule on the present circuit, run folders not kept; the datasheet gives the CI run's figures at 1.08 V) read every victim right, with the zero's margin at least 326 mV at 1.14 V, 461 mV at 1.2 V, 568 mV at 1.26 V and 648 mV at 1.32 V, and the one's at least 129 mV. At 1.08 V the second kick weakens as the pMOS threshold falls with temperature, and the zero's margin falls from 291 mV at -40 C to 183 mV at 27 C at ss, and from 300 mV at -30 C to 191 mV at 27 C at ss with bcs passives (the same bench with `--at temp=...` at -40, -30, -20, -10, 0, 10 and 27 C, outside CI, not kept). In 20 mismatch samples at 27 C it is at least 111 mV at ss and 117 mV at ss with bcs passives, with every read right. VREF does not move RBL, so a margin moves one for one with it.

### Write disturb and refresh

During back-to-back writes to other rows WBL sits at the data rail. WEN drives WBL for 16.7 ns of each 20 ns write (16.9 ns at sf): it leads the falling word line by 2.5 ns and stays 3.9 ns after it has risen again, which is the half-cycle grid of the controller and keeps the release order of R3. HOLD is high for only 2.5 ns between writes, shorter than its late-close chain, so HB never reaches the bitline during a burst. The disturb bench (`make disturb`, one column) writes a row once, writes the opposite word to another row back to back, and reads the first row after every 25 writes, up to 60 reads (1500 writes), and stops at the first wrong read:

| run | stored zero | stored one |
|---|---|---|
| fast, drawn column extracted (`make disturb`) | all 60 reads right, at least 1500 writes | all 60 reads right, at least 1500 writes |
| sf, drawn column extracted (`make disturb`) | all 60 reads right, at least 1500 writes | all 60 reads right, at least 1500 writes |
| fast, schematic of the first read path with the estimated bitline | 850 writes to the first wrong read (right after 825) | no figure |
| sf, schematic of the first read path with the estimated bitline | right after at least 850 | right after at least 850 |

The drawn column's figures are lower bounds from one nominal run a corner, without mismatch, on Magic's netlist as it is (before the reduction described under Drawn column). They ran before the negative rail's second kick, which adds nothing at fast and sf, and were not run again. Every row must be rewritten within 400 writes to other rows of the macro, half of the lowest figure measured in any version (850 at fast on the schematic), and within the hold retention. At 20 ns a write, 400 writes are 8 us of continuous writing.

### Drawn column

`scripts/draw_column.py` draws the column from the kit's PCells into `build/gds/column.gds` (`make column`). The sixteen cells sit at a 3.0 um pitch, with WWL and RWL across on Metal3, WBL and RBL along the column on Metal2, a body tap in every cell and the MIM top plates joined on TopMetal1 at VSS. Metal4 at VSS under each plate cuts the coupling between neighbouring storage nodes to 0.27 fF. The write driver sits above the cells, the predischarge and the latch below them. The latch is its own cell, drawn as one half and its mirror image with partner nets strapped across, and its input pair and both cross-coupled pairs are cross-quads with dummies at both ends.

![column layout](doc/column_layout.png)

`signoff/column.toml` checks DRC and LVS of the column and of the latch and runs the column bench on the extracted column at typ, slow and fast, and `signoff/asaki.toml` simulates the extracted column and latch in every macro bench and in the trip and offset benches. For those benches `make column` takes Magic's netlist (from `signoff extract`) and reduces it (`scripts/reduce_netlist.py`) in two ways. It leaves out the 16 dummies whose four terminals sit on one net, which carry no current and hold no charge between nodes, so the column goes from 117 to 101 devices and the latch from 72 to 56 with the same nominal figures and the same mismatch spread (each sample draws anew, since the dummies take no draws). And it gives a MOS whose drain and source are one net the area and perimeter of its drain on both sides. Magic gives such a device the whole diffusion of its net as its source area, and the latch's half-size dummy on RBL came out with 3.97 pm2 and 49.7 um, about 4.9 fF at typ that is not drawn (4.7 fF at fast, 5.1 fF at slow). That one device in the column and one in the latch change, RBL falls from 38.6 to 33.8 fF at typ (scratch AC runs, not kept), and on the earlier 3.35 um local MIM the trip point of the latch in the column fell from +9.0 to -4.5 mV at typ and from +2.7 to -11.3 mV at slow (a review's scratch runs with the phantom diffusion, the trip bench with the reduction). The drawn cells keep their dummies. Parallel fingers stay apart, because the kit draws the width and length spread once an instance, and merging them into `m` widened the offset sigma by a quarter (doc/failures.rst). Both `signoff/asaki.toml` and `signoff/column.toml` name the reduced netlists as the cells' `extracted` netlists, and signoff checks that they match the schematic. On Magic's netlist as it is the drawn column read 7 bits wrong at slow (CI run of 26226df), because the phantom diffusion loads RBL against the local reference. The extracted RBL carries 22.7 fF of wire (11.7 fF of it inside the latch) and WBL 17.0 fF, where the first schematic estimate was 7.2 fF. `circuits/column_wire.sp` keeps the drawn wire outside the latch for the benches that load a latch with a modelled bitline. The column's area is 5000.2 um2 (24.5 by 203.8 um), of which the latch takes 2759.8 um2 (22.8 by 121.0 um), from signoff's `column.area_um2` and `sense_latch.area_um2` (drawn layout). The write driver and the latch are wider than the cell pitch, so sixteen columns side by side would take about 80,000 um2 plus the row drivers, the boost and the ladder, an estimate and not a drawn figure. The planted layout fault leaves out the Metal2 bridge of RBL between the cells and the predischarge, and LVS of the column catches it.

### Real-number model

`model/asaki_model.sv` is a timed real-number SystemVerilog model of the 256 cells for Icarus, written as its equations: each storage node decays as dV/dt = I(V)/C_SN(V), with I(V) tabled for WBL at HB, at ground and at VDD, a write leaves the level that the write block run gives for the old level, and a read compares RBL(V) at SAE with VREF plus the trip point and answers after the read delay. `model/README.md` gives the equations, ports and parameters. The parameters sit in one include, `model_params.svh`, which the command bench `model` writes at each corner from its own block runs on the column as the macro benches simulate it (`benches/model/`): the leakage tables, C_SN and HB; sixteen reads of preset storage nodes through the row driver, predischarge and line buffers, the written levels and the WBL coupling; and a bisection of the latch on the column's RBL with its decision time. The committed `model/model_params.svh` is the include of a run at typ, so that the model compiles on its own. The bench then runs the model's retention in Icarus, runs the long-hold transistor reference at the same corner, and prints `model.retention_error_pct`, judged by the locked row `model_agreement`. The model finds retention by the bench's rule, the 60 mV crossing of the margin of the zero in row 5 and the one in row 8, interpolated in log time between reads 2 % apart.

The model treats a neighbour that holds the other datum as held still, uses the leakage of one row for every row, decides at the static trip point, and leaves out the small disturbance of each read on the storage nodes. The transistor latch integrates an RBL that is still rising after SAE, so near the threshold it can decide the other way by a few tens of millivolts: at typ a stored one read wrong with 34.7 mV of margin left, after its 60 mV crossing (a `retention_long` run at typ on an earlier drawing of the local reference, not kept). Parameters from the CI run (`signoff run signoff/asaki.toml`, block runs on the extracted column):

| corner | C_SN (fF) | trip point in the block run (mV) | read delay (ns) |
|---|---|---|---|
| fast | 5.32 | 5.45 | 11.19 |
| sf | 5.62 | 1.47 | 11.36 |
| typ | 5.62 | -0.46 | 11.56 |
| fs | 5.63 | -1.90 | 11.89 |
| slow | 5.92 | -6.69 | 12.27 |
| ss_bcs | 5.33 | 0.60 | 12.28 |

The model's retention and its agreement with the transistors at each corner are in the datasheet. Every transistor reference bracketed its crossing within a hold ratio of 1.095, the model and the transistors agree on the cell and datum that end retention at every corner, and the bench refuses a reference that is only a bound. The read delay runs from the start of the read cycle to the latch's decision. The model's trip point comes from its own bisection with the other latches idle, integrated with the trapezoidal rule, within 0.7 mV of the trip table. Its ngspice runs took 2.5 to 2.6 CPU-minutes a corner in the CI run.

### Stress-hold recovery

When HOLD closes after a stress hold, the 16 grounded bitlines share their charge with the ladder's 50 fF decoupler, so HB falls to between a quarter and a third of its tap and returns through the tap resistance. The design bench `hbrecovery` (`make hbrecovery`, `benches/hb_recovery.sp`) simulates the ladder with its decoupler, the line buffers and 16 write drivers, each loaded by 16 cells and the drawn WBL wire (schematic blocks, estimated wire), and times HB from the controller's HOLD after a 100 ns stress hold:

| corner | tap (V) | lowest HB (V) | within 20 mV (us) | within 5 mV (us) |
|---|---|---|---|---|
| slow | 0.972 | 0.245 | 0.599 | 0.827 |
| typ | 1.080 | 0.296 | 0.405 | 0.558 |
| fast | 1.188 | 0.353 | 0.271 | 0.384 |
| ss, 1.32 V, -40 C | 1.188 | 0.312 | 0.607 | 0.832 |
| ff, wcs passives | 1.188 | 0.334 | 0.485 | 0.660 |
| ss, bcs passives | 0.972 | 0.254 | 0.339 | 0.466 |
| ff, -40 C | 1.188 | 0.349 | 0.331 | 0.454 |
| ff, 1.08 V, 85 C | 0.972 | 0.285 | 0.268 | 0.380 |

The resistor corner sets the recovery time. The first read waits 384 cycles (1.92 us), 2.3 times the slowest 5 mV figure. A 5.12 us stress hold gave 0.828 us at slow and 0.384 us at fast. These runs were made once with `signoff sim` on the bench and on `benches/crossings.toml`, outside CI, on the present circuit, with gear integration, which the bench sets, and their folders were not kept. One transistor run of the whole macro at fast (`signoff sim signoff/asaki.toml testmode --corner fast --samples 0`, extracted column, outside CI, 19.6 CPU-minutes, folder not kept) ran the test at WAIT = 1 with the stress hold and gave TM_FAILS = 0, TM_FIRST = 0 and TM_DONE = 1, with HB at 1.1875 V at the first read against its tap of 1.1878 V and VDD-VNEG at most 1.561 V. That run came before the negative rail's second kick, which adds nothing at fast, and was not run again.

### Test-mode bench

`make bist` (command bench `bist`, `model/bist_tb.sv`) runs the controller around the real-number model in Icarus with the model's committed parameters for typ. The controller's lines drive the model: a write word line released with WEN on and HOLD open, after the boost has fired, stores WDATA in that row, and the model's stress input is high only while HOLD is open, WEN is on, WDATA is zero and no write word line is selected. Each latch output comes from the model's margin when SAE rises, and each case's expected count and first address come from those reads, never from the controller. The bench runs ten cases: WAIT 0, 1 and 255, each with and without TM_STRESS; WAIT 1 with the cell {6, 9} leaking 20000 times faster, with and without TM_STRESS, which must report one failing bit at 0x69; three cells forced to read the other way (3 bits, first 0x30); and every cell forced to read the other way (256 bits). In every case it also checks that BUSY stays high from the start edge to TM_DONE, that random requests on every falling edge are ignored, that each row is written once with the right word and read once, that HOLD and WEN are never on together, that the stress hold lasts exactly WAIT x 1024 cycles, that the first read after a stress hold comes at least 830 ns after HOLD closes, and that the short cell's margin is already below zero at half the wait. It prints `failures` and `short_hold_flagged`, and the script fails when the bench does not compile or ends without both lines. `benches/reset_tb.sv` pulls RST_N with the clock stopped in every test state and counts any output that is unknown or away from its hold value.

### Controller flow

`make flow` takes `rtl/asaki_ctrl.sv` through the stock OpenROAD-flow-scripts flow on sg13g2_stdcell (`scripts/flow.sh`, configuration in `flow/`) at the 5 ns clock. The flow repairs setup and hold at the kit's Liberty corners slow_1p08V_125C and fast_1p32V_m40C with a hold margin of 0.1 ns. The constraints (`flow/constraint.sdc`) derate every cell and net delay by 5 % early and late, give the ports 1 ns of each cycle and limit fanout to 8. RST_N keeps a setup bound but has no hold check, because its release passes the two-stage synchroniser. The clock tree gathers at most 8 sinks a buffer, since the Liberty's fanout limit binds it too.

The routing tracks lie on the cells' own grid (0.48 um in x and 0.42 um in y on Metal1 to Metal5) and the global router's layer adjustment is 0.3, which cut the routing time to a third. Fill is sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells would carry most of the controller's leakage. Pins are placed on the top and bottom edges, because a pin beside the ring's via stacks left a Metal3 spacing error that the router could not clear.

`flow/sta.tcl` times the final database in one OpenROAD session for each corner, with that corner's Liberty alone, the SDC read afresh, the clock propagated and the wires extracted by OpenRCX and scaled 11 % up at slow and down at fast. `scripts/flow_figures.py` reads those reports and the router's violation and antenna reports strictly and prints the figures of the bench `flow`. The violations are the sum of routing, antenna, slew, capacitance and fanout violations and unrouted nets. `scripts/netlist_spice.py` writes the routed netlist as a subcircuit of the kit's standard cells, with its ports in the order of the RTL's module header, and leaves out the fill cells, which have no devices. The bench `flow` runs the same script into its own folder, so CI runs the flow twice. The worst setup path at slow is the recovery of the WEN flip-flop, which is clocked on the falling edge, from the synchroniser's release, so it has half a cycle, and the worst hold path at fast is the removal check of the same release.

### Standby power

Standby is the supply power of the macro with the clock stopped and BUSY low, taken as the mean current over 1 us from a transient. The bench `standby` (`scripts/standby_bench.py`) makes two runs at the corner. The array run (`benches/standby_array.sp`) writes the checkerboard through the controller in d_cosim, stops the clock once BUSY is low, and averages the array's supply current from 7 to 8 us, where HB has settled within 5 mV. The controller run (`benches/standby_controller.sp`) takes the routed netlist in the kit's standard-cell SPICE on its own supply, clocks it twice in reset and four times after, so that the synchroniser releases it, stops the clock, and averages its current from 0.4 to 1.4 us. The bench prints the two powers and their sum only when the array holds the checkerboard in the 32 storage nodes of columns 0 and 1 with BUSY low, and the controller sits idle (BUSY low, HOLD closed, PDIS on, no word line). The controller and the array meet only at static logic lines in standby, so the two runs add up. The controller's registers hold their reset values rather than the last write's, which in scratch runs (not kept) gave 4 to 6 % less controller leakage at slow and fast than the state after the write. The controller driving the array through the write in one run (`benches/standby_driven.sp`, bench `standby_driven`) took 42 CPU-minutes at typ and gave 0.960 uW at typ (array 0.757, controller 0.202), 0.403 uW at slow and 15.87 uW at fast (controller 11.39), outside CI, on a version before the negative rail's second kick, folders not kept. The controller alone through the same write took more than 6 CPU-minutes, which CI cannot carry twice (the planted ladder fault reruns the row).

### Crossings

The design benches were run once at the crossings that the specification's ranges allow, outside CI with gear on the circuit before the second kick's divider was precharged to VDD (commit ad17360), not rerun since, with `make crossings` (corners in `benches/crossings.toml` and ss_bcs, drawn column and latch extracted and reduced, ten offset samples a crossing, run folders not kept). The crossing of passives against transistors at slow, ss_bcs, is also a corner of `signoff/asaki.toml`, so CI runs there every row that runs at all corners, the pattern among them, which read all 512 bits right in the CI run:

| crossing | process, supply, temperature, passives | window (V) | retention (us) | read access (ns), margins one and zero (mV) | victim margins zero and one (mV) | trip point, worst background (mV) | offset sigma, 10 samples (mV) | HB error after a burst (mV) | VDD-VNEG, worst data (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hv_cold | ss, 1.32 V, -40 C, wcs | 0.944 | at least 1910 | 6.14, 156 and 848 | 820 and 129 | -6.23 | 3.13 | 4.0 | 1.581 |
| ff_lv_hot | ff, 1.08 V, 85 C, bcs | 0.842 | at least 250 | 6.29, 167 and 557 | 543 and 144 | 4.31 | 3.71 | 0.1 | 1.280 |
| ff_cold | ff, 1.32 V, -40 C, bcs | 1.072 | at least 1910 | 5.84, 169 and 720 | 704 and 142 | 3.67 | 3.66 | 0.2 | 1.566 |
| ss_bcs | ss, 1.08 V, -40 C, bcs | 0.799 | at least 1910 | 6.86, 160 and 560 | 248 and 138 | 0.30 | 2.51 | 0.2 | 1.462 |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 1.086 | 1880, stored zero in row 5 | 5.95, 171 and 648 | 638 and 143 | -1.81 | 4.33 | 1.6 | 1.569 |

These crossing runs integrated with gear on the earlier circuit; the CI run on the present circuit, with the trapezoidal rule, gives the victim zero at ss_bcs 289 mV, and the present circuit's VDD-VNEG at the crossings is under Negative word line. Every window, trip and victim figure lies within its row, every access and victim read came back right, and no retention read was wrong. The retention schedule is set for the fast corner, so four crossings print lower bounds: at ff, 1.08 V and 85 C a stored zero crosses between the reads at 250 and 1000 us, where the low supply gives its read device less drive, and the other three hold every cell to the last read at 1910 us. The other latches shift the trip point by 0.25 to 0.97 mV at the crossings (the trip bench's idle case); at the six corners of the configuration that case was not run on the present circuit. The HB error is the worst over the eight codes.

## Bench times

The whole of `.ci/run` on a clean clone of commit ba0152a, with an empty HOME and timed with `/usr/bin/time`, alone on the machine, took 9,341 s of user and 68 s of system time, 156.8 CPU-minutes, and 29 minutes of wall time on 8 cores, against the plan's 200 CPU-minutes. The CPU time of each ngspice run (one thread each) comes from the run itself: `scripts/bench_times.py shim` put a wrapper first on PATH that ran every ngspice under `/usr/bin/time` and logged its user and system time, and `scripts/bench_times.py report` summed them by bench:

| bench | what it runs | runs in CI | CPU in CI (min) |
|---|---|---|---|
| pattern | whole macro with 16 extracted columns, 64 accesses, at six corners | 6 | 35.5 |
| retention | one extracted column, 16 writes and five rounds of 16 reads, clock stopped in the holds, gear | 18 | 30.3 |
| column | one extracted column, 32 row drivers, 64 accesses | 20 | 20.1 |
| model | block runs on the column and the two-cell long-hold reference, five ngspice runs a corner | 30 | 15.2 |
| trip | the latch in the extracted column and 15 latches on stand-in bitlines, three bisections, gear | 6 | 12.5 |
| offset | one extracted latch, bisection of up to 12 steps | 200 | 10.2 |
| standby | the array run and the routed controller's run at typ | 2 | 5.4 |
| victim_gap | whole macro with 16 extracted columns, 1 us of hold, six writes and a read, at slow and ss_bcs | 2 | 4.3 |
| window | one extracted column with neighbour cells on the written rows | 6 | 3.6 |
| victim | one extracted column, writes of the victims and their neighbours and two reads | 6 | 3.0 |
| column (drawn), `signoff/column.toml` | reduced netlist of the column at typ, slow and fast | 3 | 3.0 |
| access | one extracted column, 21 accesses | 1 | 0.4 |
| other | the ngspice runs of `make test` and of the planted faults, in copies of the project | 34 | 6.0 |

The ngspice runs take 149.6 CPU-minutes of the 156.8. The rest is the drawing, extraction, DRC and LVS of the column, the controller's flow (twice, about 2.7 CPU-minutes each), the Icarus runs and the Python of CI. A 2-core machine would therefore take about 80 minutes of CI's 120. The same run with every bench on gear (commit a44c761) took 214.4 CPU-minutes, and the trapezoidal rule brought it under the budget (doc/failures.rst). Timed runs of the same commit have differed by about 10 %, so a bench time here is good to about that. The PSP model's evaluation is about nine tenths of a macro run (ngspice's `rusage` of the pattern run at slow, not kept), so the time follows the number of devices and Newton iterations. The simulated column has 101 devices against its schematic's 86 (the latch 56 against 41), because its matched devices are drawn as separate fingers, and merging those into `m` widened the mismatch (doc/failures.rst).

## Directory

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block |
| `rtl/` | the controller |
| `flow/` | configuration, constraints and timing script of the controller's OpenROAD flow |
| `model/` | the real-number model, its retention and test-mode testbenches and the committed include of a run at typ |
| `benches/` | ngspice decks and their includes, the SystemVerilog bench tops run through d_cosim with their shared access engine (`benches/access_engine.sv`), the model's block decks (`benches/model/`) and the configuration of the crossings |
| `scripts/` | drawing of the column and its figure, reduction of its extracted netlist, build of the bench tops, RTL test runner, post-processing of the window and retention figures, the retention schedule, long-hold reference and code sweep, the model bench, the test-mode bench, the flow with its report reader and netlist writer, the standby bench, the datasheet's plots, checks of the make variables, and the timer of the bench runs |
| `tests/` | Icarus tests of the controller, the bench tops and the model, tests of the offset and trip bisections, of the post-processing and retention rule, of the model's tables and fits, of the decoded error counts, of the netlist reduction, of the bench timer, of the make variables, of the flow's report reader and netlist writer, and of the standby bench's reader; `tests/cases/` holds the planted layout, circuit and logic faults and the test inputs of the netlist reduction, the model bench and the flow |
| `signoff/` | the sign-off configurations of the macro and of the drawn column, the copies of the locked limits and the list of open items |
| `doc/` | the datasheet and its plots (generated by `make plots`), the design review table, the notes on design failures and the layout figure (generated by `make column`) |
