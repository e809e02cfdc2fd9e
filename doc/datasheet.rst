asaki-hold datasheet
====================

asaki-hold is a 256-bit gain-cell eDRAM macro for IHP SG13G2, built from sg13_lv devices only and organised as 16 rows of 16-bit words. Each bit is a two-transistor pMOS cell, a write device MW (0.15/0.5 um) and a read device MR (0.5/0.13 um), with a 1.4 by 1.4 um MIM capacitor on its storage node. In hold every write bitline (WBL) is parked at a hold bias HB taken from a switched rhigh ladder, which keeps a stored one from leaking away through MW while a stored zero stays behind a reverse gate drive. The macro runs from one supply of 1.08 to 1.32 V at -40 to 85 C, takes a 5 ns clock, and is meant for a sensor microcontroller that keeps calibration and state in microwatt standby. A SystemVerilog controller decodes the requests and times every access.

Operation
---------

Every access takes four cycles of the 5 ns clock, counted from the rising edge that samples the request.

A write stores one row. HOLD opens at the first rising edge, and the write drivers put the data on the 16 WBLs half a cycle later. The selected write word line (WWL) falls to ground in cycle 1 and to the negative rail VNEG in cycle 2, when the boost kicks that rail below ground, so that the pMOS write device passes a strong zero. At low supply and cold a second kick takes VNEG further, until VDD-VNEG reaches a level that follows the pMOS threshold, about 1.46 V at slow (window bench in CI, extracted column). At typical, hot or high supply the first kick already lies beyond that level, and the second adds nothing. The word line returns to VDD at the start of cycle 3, and half a cycle later the drivers release the bitlines and HOLD reconnects them to HB.

A read predischarges every read bitline (RBL) to ground, releases it, and raises the selected read word line (RWL) one cycle later. A cell that holds a zero turns MR on and charges RBL, and a cell that holds a one leaves RBL near ground. Each latch samples VREF onto a local capacitor that matches its RBL while SAE is low. One cycle after RWL rises, SAE fires the 16 latches, and DOUT is registered from the latch outputs at the start of cycle 3.

In hold every WWL is at VDD, every RWL and RBL at ground, and every WBL at HB. The clock may stop only while BUSY is low. RST_N returns the array to hold without a clock edge.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 25 12 63

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - CLK
     - in
     - 5 ns clock
   * - RST_N
     - in
     - asynchronous reset to hold
   * - WE, RE
     - in
     - write and read request, sampled on the rising edge; WE wins when both are high, and a request made while BUSY is high is ignored
   * - ADDR[3:0]
     - in
     - row
   * - DIN[15:0]
     - in
     - write data, sampled with WE
   * - DOUT[15:0]
     - out
     - read data, registered on the third rising edge after the one that samples RE
   * - BUSY
     - out
     - high while an access or a retention test is in progress; the clock may stop only while it is low
   * - HB[2:0]
     - in, static
     - hold-bias tap, code 0 at 0.60 VDD to code 7 at 0.95 VDD in steps of 0.05 VDD; code 6 is the one characterised
   * - VREF
     - analog in
     - latch reference, 0.15 V at every supply from 1.08 to 1.32 V (``benches/vref_table.inc``)
   * - TM_EN
     - in
     - starts a retention test on a rising edge that samples it high while BUSY and TM_DONE are low
   * - TM_STRESS
     - in
     - stress hold (every WBL at ground) in place of the hold, static from TM_EN to TM_DONE
   * - WAIT[7:0]
     - in
     - hold of WAIT x 1024 cycles, static from TM_EN to TM_DONE; 0 reads straight after the writes
   * - TM_DONE
     - out
     - the test has ended; falls on the first rising edge that samples TM_EN low
   * - TM_FAILS[8:0]
     - out
     - failing bits of the last test, 0 to 256
   * - TM_FIRST[7:0]
     - out
     - {row, column} of the first failing bit, rows ascending and then columns ascending; 0 when TM_FAILS is 0

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - cycle
     - write
     - read
   * - 0
     - rise: ADDR and DIN registered, HOLD opens; fall: write drivers on
     - rise: ADDR registered, predischarge off
   * - 1
     - rise: WWL falls to ground
     - rise: RWL rises
   * - 2
     - rise: WWL kicked to VNEG
     - rise: SAE fires the latches
   * - 3
     - rise: WWL back to VDD; fall: write drivers off, HOLD closes
     - rise: RWL and SAE fall, predischarge on, DOUT registered

Read access is measured from RWL at 50 % to a latch output within 10 % of its final level.

A retention test writes the checkerboard to the 16 rows in 64 cycles, holds for WAIT x 1024 cycles (a stress hold with every WBL at ground when TM_STRESS is high, followed by 384 cycles for HB to return to its tap), reads the rows back in 64 cycles and raises TM_DONE. WAIT = 1 is 5.12 us, the retention limit, and WAIT = 255 is 1.31 ms. The test counts wrong reads, while retention ends at 60 mV of margin, so a margin screen runs it at the nominal VREF and with VREF moved 60 mV up and down. The README gives the states and their timing.

Figures
-------

Every figure comes from a transistor-level ngspice run, except the model's and the test mode's, which come from Icarus runs of the real-number model and the controller, and the controller flow's, which come from OpenROAD's timing of the routed block. In the source column, extracted means that the drawn column and latch were simulated as extracted by Magic and reduced (``make column``), with the row drivers, boost, ladder and line buffers as schematics and the word-line wire estimated. CI means the run of ``.ci/run`` on a clean clone of commit ba0152a (``signoff run signoff/asaki.toml`` and ``signoff run signoff/column.toml``). The six corners are typ, slow, fast, sf, fs and ss_bcs, which is slow (ss, 1.08 V, -40 C) with bcs resistors, capacitors and HBTs. The limit is that of the locked specification row where one applies, and a project row's where it says so. The CI run integrates with the trapezoidal rule, except in the retention and trip benches and the model bench's long-hold reference, which set gear. Of the runs outside CI, ``make vneg``, the victim bench's supply and temperature sweeps and the recovery bench ran on the present circuit, the first two with the trapezoidal rule and the recovery bench with gear, which it sets. The others ran with gear on the circuit before the second kick's divider was precharged to VDD (commit ad17360 and earlier), each says so where it is given, and gear put the figures of the benches that write the array up to 20 mV away from the trapezoidal rule's (the victim zero's margin at ss_bcs, 248 against 228 mV; doc/failures.rst).

.. list-table::
   :header-rows: 1
   :widths: 20 10 33 10 12 15

   * - figure
     - limit
     - value
     - corner
     - source
     - run
   * - bit errors, checkerboard and inverse on 256 bits
     - 0
     - 0 at each corner
     - all six
     - extracted
     - CI, pattern bench
   * - bit errors on one column with mismatch
     - 0
     - 0 in each of 20 samples
     - typ
     - extracted
     - CI, column bench
   * - bit errors on the drawn column
     - 0
     - 0, with no DRC error and an LVS match
     - typ, slow, fast
     - extracted
     - CI, ``signoff/column.toml``
   * - storage-node window
     - at least 0.3 V
     - 0.789 V at slow, 0.806 at fs, 0.818 at ss_bcs, 0.884 at typ, 1.058 at sf, 1.074 at fast; at slow the lowest zero, 0.373 V, is a write cut by reset in its boost cycle
     - all six
     - extracted
     - CI, window bench
   * - retention
     - at least 5 us
     - 1658 us, set by the stored zero in row 4 (reads at 1540 and 1910 us), no wrong read
     - fast
     - extracted
     - CI, retention bench
   * - retention, 16 mismatch samples
     - at least 5 us
     - 1000 to 1592 us in 14 samples, each set by a stored zero and bracketed by reads 1.24 apart; in two samples a stored zero crosses between the reads at 250 and 1000 us, so their figure is the lower bound 250 us; no wrong read
     - fast
     - extracted
     - CI, retention bench
   * - retention at typical (stretch)
     - at least 200 us
     - at least 1910 us (every cell right at the last read)
     - typ
     - extracted
     - CI, retention bench
   * - retention, long hold
     - none
     - see Retention below
     - all six
     - extracted and model
     - CI, model bench
   * - opposite writes to other rows before a wrong read
     - none
     - at least 1500 for a stored zero and a stored one (all 60 reads right)
     - fast, sf
     - extracted, Magic's netlist before the reduction
     - ``make disturb``, outside CI, before the negative rail's second kick (which adds nothing at fast and sf), not rerun
   * - the same, first read path only
     - none
     - 850 for a stored zero (right after 825)
     - fast
     - schematic with the estimated bitline
     - ``make disturb`` on an earlier version
   * - read access
     - at most 8 ns
     - 6.91 ns, margins 154.5 mV (one) and 638.1 mV (a zero written over a one, read before any other row is written), every read right
     - slow
     - extracted
     - CI, access bench
   * - wrong reads of a zero written over a one and of a one written over a zero, each read after both neighbouring rows were written the other way
     - 0 (project row)
     - 0 at each corner
     - all six
     - extracted
     - CI, victim bench
   * - read margins of those two reads
     - at least 60 mV (project row)
     - zero 291 mV at slow, 289 at ss_bcs, 393 at fs, 648 at fast, 650 at typ, 681 at sf; one 132 to 143 mV
     - all six
     - extracted
     - CI, victim bench
   * - wrong reads of a zero written over a one 100 ns after a write of 0x0000, when HOLD has reconnected sixteen grounded bitlines to HB, read after both neighbouring rows were written to one, on the whole macro
     - 0 (project row)
     - 0 at slow and ss_bcs; VDD-VNEG in the victim's write 1.457 V at slow and 1.477 at ss_bcs
     - slow, ss_bcs
     - extracted
     - CI, victim_gap bench
   * - sense offset sigma, 40 samples a corner
     - at most 10 mV
     - 3.01 mV at slow, 3.25 at fs, 3.78 at typ, 4.44 at sf, 4.92 at fast
     - typ, slow, fast, sf, fs
     - extracted latch
     - CI, offset bench
   * - slowest latch decision, 20 mV in
     - none
     - 0.95 ns at fast, 1.08 at sf, 1.23 at typ, 1.48 at fs, 1.81 at slow
     - typ, slow, fast, sf, fs
     - extracted latch
     - CI, offset bench
   * - trip point in the array, worst background
     - within 10 mV
     - -0.95 mV at typ, -7.16 at slow, 6.00 at fast, 1.27 at sf, -2.56 at fs, 0.30 at ss_bcs
     - all six
     - latch in the extracted column
     - CI, trip bench
   * - largest VDD-VNEG (oxide)
     - at most 1.6 V
     - 1.56 V at sf, 1.55 at fast, 1.49 at ss_bcs, 1.46 at slow, 1.43 at typ, 1.42 at fs
     - all six
     - extracted
     - CI, window bench
   * - largest VDD-VNEG over supply and temperature
     - at most 1.6 V
     - 1.585 V (ss, 1.32 V, -40 C); 1.599 V in 20 mismatch samples at ss, fs and ss_bcs
     - the five processes and ss_bcs, each supply step from 1.08 to 1.32 V, -40, 27 and 85 C
     - schematic boost, ladder, row driver and 16 cells
     - ``make vneg``, outside CI, folders not kept
   * - model retention against the transistors'
     - within 25 %
     - 0.16 % at fast, 1.08 at sf, 1.44 at typ, 1.36 at fs, 1.24 at slow, 1.02 at ss_bcs
     - all six
     - model and extracted
     - CI, model bench
   * - standby power with the routed controller
     - at most 1.5 uW
     - 0.959 uW (array, ladder and line buffers 0.759, controller 0.200)
     - typ
     - extracted column, routed controller in the kit's standard cells
     - CI, standby bench
   * - standby power, every corner
     - none (the limit applies at typ)
     - macro 0.403 uW at slow, 0.540 at fs, 0.959 at typ (array 0.758, controller 0.200), 5.14 at sf (1.696, 3.441), 15.66 at fast (4.553, 11.11)
     - typ, slow, fast, sf, fs
     - extracted column, routed controller in the kit's standard cells
     - ``make standby`` (``signoff sim`` of the standby bench at the five corners), outside CI with gear on the circuit of ad17360, before the divider change, not rerun, folders not kept
   * - retention test mode around the model
     - 0 mismatches; short-hold cell flagged
     - 0 mismatches in 10 tests (WAIT 0, 1 and 255 with and without TM_STRESS, a short-hold cell at WAIT 1 with and without TM_STRESS, forced failures); the short-hold cell flagged in both of its tests
     - typ
     - model, committed parameters of typ
     - CI, bist bench
   * - retention test at WAIT = 1 with the stress hold, whole macro
     - none
     - no failing bit, TM_DONE raised, HB at 1.1875 V at the first read against its tap of 1.1878 V
     - fast
     - extracted column, controller in d_cosim
     - ``signoff sim signoff/asaki.toml testmode --corner fast``, outside CI, 19.6 CPU-minutes, before the negative rail's second kick (which adds nothing at fast), not rerun
   * - HB within 5 mV of its tap after a stress hold
     - none (the test waits 1.92 us)
     - 0.83 us at slow, 0.56 at typ, 0.38 at fast after a 100 ns stress hold; 0.83 us at slow and 0.38 at fast after 5.12 us
     - slow, typ, fast
     - schematic ladder, drivers and cells
     - ``make hbrecovery`` and ``signoff sim`` of the same bench at typ and with a 5.12 us stress hold, outside CI, gear integration, folders not kept
   * - controller flow
     - no violation, slack at least 0 ns with a 5 % derate
     - 0 violations; setup slack 0.146 ns at slow and 0.818 at fast, hold slack 0.311 ns at slow and 0.099 at fast; 1057 cells, 99 flip-flops, no decap cell
     - slow and fast Liberty
     - routed, OpenRCX wires
     - CI, flow bench
   * - area of the drawn column
     - none
     - 5000.2 um2 (24.5 by 203.8 um), of which the latch takes 2759.8 um2 (22.8 by 121.0 um)
     - none
     - drawn layout
     - CI, ``column.area_um2`` and ``sense_latch.area_um2``
   * - area of the macro
     - none
     - about 80,000 um2 for 16 columns side by side, plus the row drivers, boost and ladder
     - none
     - estimate, not drawn
     - sixteen drawn columns

The standby limit applies at typ only. At fast the ladder draws 0.99 uA (1.31 uW at 1.32 V), the rest of the array's share is the off current of the other blocks at 85 C, and the controller's own leakage of 11.1 uW is most of the macro's standby. The controller's run holds it idle after reset, whose registers leaked 4 to 6 % less than after a write in scratch runs at slow and fast (not kept). The areas are measured and bind nothing. Figures at the crossings of the specification's ranges (process, supply and temperature ends together) are given in the README under Crossings.

Retention
---------

Retention ends when the read margin of the weakest cell, its RBL at SAE measured from the latch's trip point, falls below 60 mV, six times the 10 mV offset limit, or at its first wrong read. At fast and sf the stored zero ends it, leaking up through MW towards HB. At typ and at the cold corners the stored one ends it, leaking down through MR's gate once MW no longer feeds it from HB. The long-hold figures below come from the model bench of the CI run at the six corners, which writes a zero in row 5 and a one in row 8 and reads both until they cross, in the model and on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 14 34

   * - corner
     - model (us)
     - transistors (us)
     - error (%)
     - set by
   * - fast
     - 1639.3
     - 1636.6
     - 0.16
     - stored zero, row 5
   * - sf
     - 4124.0
     - 4169.0
     - 1.08
     - stored zero, row 5
   * - typ
     - 8828.5
     - 8703.1
     - 1.44
     - stored one, row 8
   * - fs
     - 57273
     - 56507
     - 1.36
     - stored one, row 8
   * - slow
     - 131179
     - 129569
     - 1.24
     - stored one, row 8
   * - ss_bcs
     - 122277
     - 121047
     - 1.02
     - stored one, row 8

Every transistor crossing was bracketed within a hold ratio of 1.095. The retention bench's figure at fast (1658 us, stored zero in row 4) comes from 16 cells and reads 1.24 apart, and the long-hold figure (1636.6 us) from two cells and reads 1.095 apart. The transistor runs of both integrate with gear, and the model's block runs with the trapezoidal rule.

.. figure:: margin_hold.png

   Read margin of the stored zero in row 5 and the stored one in row 8 against hold time at fast, sf, typ, fs and slow, from the real-number model (model, not transistors) with the parameters that the model bench's block runs gave at each corner in the CI run of commit ba0152a, the run of the table above. The dashed level is the 60 mV end margin. Generated by ``scripts/plot_margin.py``.

Refresh
-------

Back-to-back writes drive every WBL to the data rail for 16.7 ns of each 20 ns write, so a row whose neighbours in the column are written with the opposite datum leaks faster than in hold. Every row must therefore be rewritten within 400 writes to other rows of the macro, half of the lowest count measured in any version (850 at fast on the schematic), and within the hold retention at the operating corner. At 20 ns a write, 400 writes are 8 us of continuous writing.

Hold bias
---------

HB is chosen once, as the code whose worst corner holds longest, from the long-hold retention of codes 3 to 7 at fast, typ and slow (``make hbsweep``). Below code 6 the stored one at fast settles near HB and turns MR on when RWL rises, and at code 7 the stored zero at fast leaks up to HB sooner. Code 6 (0.90 VDD) is the code characterised here, and the README gives the sweep's figures with the design of the ladder.

.. figure:: hbsweep.png

   Long-hold retention against HB code at fast, typ and slow, from the transistor runs of ``make hbsweep`` (``signoff sim`` of the ``retention_long`` bench, extracted column) outside CI on the circuit of commit a3f341f, which is the present one, with VREF at 0.15 V; the README's sweep table comes from the same run, whose folders were not kept. Generated by ``scripts/plot_hbsweep.py`` from ``build/hbsweep``.

Layout
------

The column is drawn from the kit's PCells by ``scripts/draw_column.py``. Its sixteen cells sit at a 3.0 um pitch, with the write driver above them and the predischarge and latch below. The write driver and the latch are wider than the cell pitch, so the column is 24.5 um wide and sixteen columns do not tile at the cell pitch.

.. figure:: column_layout.png

   The drawn column on its side, write driver to the right, from ``build/gds/column.gds`` (``make column``). Generated by ``scripts/column_figure.py``.
