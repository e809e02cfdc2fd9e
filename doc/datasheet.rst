asaki-hold datasheet
====================

asaki-hold is a 256-bit gain-cell eDRAM macro for IHP SG13G2, built from sg13_lv devices only and organised as 16 rows of 16-bit words. Each bit is a two-transistor pMOS cell, a write device MW (0.15/0.5 um) and a read device MR (0.5/0.13 um), with a 1.4 by 1.4 um MIM capacitor on its storage node. In hold every write bitline (WBL) is parked at a hold bias HB taken from a switched rhigh ladder, which keeps a stored one from leaking away through MW while a stored zero stays behind a reverse gate drive. The macro runs from one supply of 1.08 to 1.32 V at -40 to 85 C, takes a 5 ns clock, and is meant for a sensor microcontroller that keeps calibration and state in microwatt standby. A SystemVerilog controller decodes the requests and times every access.

Operation
---------

Every access takes four cycles of the 5 ns clock, counted from the rising edge that samples the request.

A write stores one row. HOLD opens at the first rising edge, and the write drivers put the data on the 16 WBLs half a cycle later. The selected write word line (WWL) falls to ground in cycle 1 and to the negative rail VNEG in cycle 2, when the boost kicks that rail below ground, so that the pMOS write device passes a strong zero. The word line returns to VDD at the start of cycle 3, and half a cycle later the drivers release the bitlines and HOLD reconnects them to HB.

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
     - latch reference: 0.14 V at 1.08 V, 0.40 V at 1.2 V, 0.15 V at 1.32 V (``benches/vref_table.inc``)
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

Every figure comes from a transistor-level ngspice run, except the model's and the test mode's, which come from Icarus runs of the real-number model and the controller, and the controller flow's, which come from OpenROAD's timing of the routed block. In the source column, extracted means that the drawn column and latch were simulated as extracted by Magic and reduced (``make column``), with the row drivers, boost, ladder and line buffers as schematics and the word-line wire estimated. CI means the run of ``.ci/run`` on a clean clone of commit 0bcf5e6 (``signoff run signoff/asaki.toml`` and ``signoff run signoff/column.toml``), whose figures the run on commit 91203cb gave again. The limit is that of the locked specification row, where one applies.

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
     - all five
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
     - 0.690 V at slow, 0.720 at fs, 0.894 at typ, 1.070 at sf, 1.091 at fast
     - all five
     - extracted
     - CI, window bench
   * - retention
     - at least 5 us
     - 1694 us, set by the stored zero in row 1 (reads at 1540 and 1910 us), no wrong read
     - fast
     - extracted
     - CI, retention bench
   * - retention, 16 mismatch samples
     - at least 5 us
     - 1125 to 1575 us in 14 samples, each set by a stored zero; in samples 5 and 6 row 7 crosses between the reads at 250 and 1000 us, so each prints the lower bound 250 us; no wrong read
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
     - all five
     - extracted and model
     - CI, model bench
   * - opposite writes to other rows before a wrong read
     - none
     - at least 1500 for a stored zero and a stored one (all 60 reads right)
     - fast, sf
     - extracted, Magic's netlist before the reduction
     - ``make disturb``, outside CI, not rerun
   * - the same, first read path only
     - none
     - 850 for a stored zero (right after 825)
     - fast
     - schematic with the estimated bitline
     - ``make disturb`` on an earlier version
   * - read access
     - at most 8 ns
     - 6.86 ns, margins 142.8 mV (one) and 147.5 mV (zero), every read right
     - slow
     - extracted
     - CI, access bench
   * - sense offset sigma, 40 samples a corner
     - at most 10 mV
     - 3.03 mV at slow, 3.27 at fs, 3.48 at typ, 4.47 at sf, 4.94 at fast
     - all five
     - extracted latch
     - CI, offset bench
   * - slowest latch decision, 20 mV in
     - none
     - 0.95 ns at fast, 1.08 at sf, 1.41 at typ, 1.47 at fs, 1.80 at slow
     - all five
     - extracted latch
     - CI, offset bench
   * - trip point in the array, worst background
     - within 10 mV
     - -3.34 mV at typ, -6.97 at slow, 6.00 at fast, 1.27 at sf, -2.35 at fs
     - all five
     - latch in the extracted column
     - CI, trip bench
   * - largest VDD-VNEG (oxide)
     - at most 1.6 V
     - 1.58 V at sf, 1.57 at fast, 1.44 at typ, 1.30 at slow and fs
     - all five
     - extracted
     - CI, window bench
   * - model retention against the transistors'
     - within 25 %
     - 0.07 % at fast, 1.03 at sf, 0.72 at typ, 1.40 at fs, 1.27 at slow
     - all five
     - model and extracted
     - CI, model bench
   * - standby power with the routed controller
     - at most 1.5 uW
     - 0.958 uW (array, ladder and line buffers 0.757, controller 0.200)
     - typ
     - extracted column, routed controller in the kit's standard cells
     - CI, standby bench
   * - standby power, every corner
     - none (the limit applies at typ)
     - macro 0.403 uW at slow (array 0.393, controller 0.009), 0.539 at fs (0.496, 0.043), 0.958 at typ (0.757, 0.200), 5.11 at sf (1.671, 3.441), 15.59 at fast (4.478, 11.11)
     - all five
     - extracted column, routed controller in the kit's standard cells
     - ``make standby`` at the five corners (``signoff sim`` of the standby bench on commit 91203cb), outside CI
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
     - ``signoff sim signoff/asaki.toml testmode --corner fast``, outside CI, 19.6 CPU-minutes
   * - HB within 5 mV of its tap after a stress hold
     - none (the test waits 1.92 us)
     - 0.83 us at slow, 0.56 at typ, 0.38 at fast
     - slow, typ, fast
     - schematic ladder, drivers and cells
     - ``make hbrecovery``, outside CI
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

Retention ends when the read margin of the weakest cell, its RBL at SAE measured from the latch's trip point, falls below 60 mV, six times the 10 mV offset limit, or at its first wrong read. At fast and sf the stored zero ends it, leaking up through MW towards HB. At typ and at the cold corners the stored one ends it, leaking down through MR's gate once MW no longer feeds it from HB. The long-hold figures below come from the model bench of the CI run, which writes a zero in row 5 and a one in row 8 and reads both until they cross, in the model and on the transistors.

.. list-table::
   :header-rows: 1
   :widths: 12 18 22 14 34

   * - corner
     - model (us)
     - transistors (us)
     - error (%)
     - set by
   * - fast
     - 1671.0
     - 1672.1
     - 0.07
     - stored zero, row 5
   * - sf
     - 4202.4
     - 4246.0
     - 1.03
     - stored zero, row 5
   * - typ
     - 12296
     - 12208
     - 0.72
     - stored one, row 8
   * - fs
     - 56133
     - 55361
     - 1.40
     - stored one, row 8
   * - slow
     - 128273
     - 126666
     - 1.27
     - stored one, row 8

Every transistor crossing was bracketed within a hold ratio of 1.095. The retention bench's figure at fast (1694 us, stored zero in row 1) comes from 16 cells and reads 1.24 apart, and the long-hold figure (1672.1 us) from two cells and reads 1.095 apart.

.. figure:: margin_hold.png

   Read margin of the stored zero in row 5 and the stored one in row 8 against hold time, from the real-number model (model, not transistors) with the parameters that the model bench's block runs gave at each corner. The runs were ``signoff sim signoff/asaki.toml model --corner CORNER --samples 0`` outside CI on commit 43ce6e2, before the sense-enable gates of the other 15 latches joined the column slice, and the model's retention in the CI run of commit 0bcf5e6 lies within 0.6 % of theirs at every corner. The dashed level is the 60 mV end margin. Generated by ``scripts/plot_margin.py``.

Refresh
-------

Back-to-back writes drive every WBL to the data rail for 16.7 ns of each 20 ns write, so a row whose neighbours in the column are written with the opposite datum leaks faster than in hold. Every row must therefore be rewritten within 400 writes to other rows of the macro, half of the lowest count measured in any version (850 at fast on the schematic), and within the hold retention at the operating corner. At 20 ns a write, 400 writes are 8 us of continuous writing.

Hold bias
---------

HB is chosen once, as the code whose worst corner holds longest, from the long-hold retention of codes 3 to 7 at fast, typ and slow (``make hbsweep``). Below code 6 the stored one at fast settles near HB and turns MR on when RWL rises, and at code 7 the stored zero at fast leaks up to HB sooner. Code 6 (0.90 VDD) is the code characterised here, and the README gives the sweep's figures with the design of the ladder.

.. figure:: hbsweep.png

   Long-hold retention against HB code at fast, typ and slow, from the transistor runs of ``make hbsweep`` (``signoff sim`` of the ``retention_long`` bench, extracted column). The sweep ran on an earlier drawing of the latch's local reference, whose trip points lay within 4 mV of the present ones, and only code 6 was rerun on the present column, within 1 % of these figures. Generated by ``scripts/plot_hbsweep.py`` from ``build/hbsweep``.

Layout
------

The column is drawn from the kit's PCells by ``scripts/draw_column.py``. Its sixteen cells sit at a 3.0 um pitch, with the write driver above them and the predischarge and latch below. The write driver and the latch are wider than the cell pitch, so the column is 24.5 um wide and sixteen columns do not tile at the cell pitch.

.. figure:: column_layout.png

   The drawn column on its side, write driver to the right, from ``build/gds/column.gds`` (``make column``). Generated by ``scripts/column_figure.py``.
