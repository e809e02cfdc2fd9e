Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below names the case that fails, the fix that was taken and the bench or run that now covers it. A finding whose fix is later work names its open item in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A kick of k times VDD that is large enough for V0 at 1.08 V takes VNEG to about -0.43 V at 1.32 V, so the written row's MW and the word line drivers see 1.75 V against the 1.65 V gate rating.
     - high
     - The first kick is about 0.2 VDD, the fixed VNEG capacitor is a MIM like the kick capacitor so that the ratio does not move with the capacitance corner, and two clamp diodes to ground (an nMOS and a pMOS in its own well) hold VNEG at the fast corners. A second kick adds to it only at low supply and cold (H1).
     - ``oxide_v`` printed by the pattern, window and retention benches at every corner; ``vneg`` bench at the five processes and ss with bcs passives, every supply step and -40, 27 and 85 C (``make vneg``).
   * - R2
     - The 16 MW gates load VNEG about 21 fF more for a written one than for a zero, so one kick ratio cannot serve both 0x0000 and 0xFFFF words at sf and fs.
     - medium
     - A fixed 340 fF MIM on VNEG, and the kick capacitor also a MIM. VNEG moves at most 4.1 mV (1.8 %) between 0x0000 and 0xFFFF words, inside the 2 % budget.
     - ``vneg`` bench with both words at the six corners and every supply step (``make vneg``); window bench with 0x0000, 0xFFFF and 0xAAAA words at every corner.
   * - R3
     - WEN off and HOLD on at the edge that releases the word line move WBL to HB while MW still conducts, and a reset in cycle 2 does the same.
     - high
     - The controller releases WWL and BOOST half a cycle before WEN and HOLD. The line buffers delay the fall of WEN by four slow stages and the closing of HOLD by eight, so that a reset, which drops everything at once, still releases the word line first.
     - Window bench, reset in cycle 2 of a write of 0x0000, with the cut row and its neighbours in the window figure; pattern at slow and fs.
   * - R4
     - Kickback of 16 latches on a VREF node of a few fF moves it by 0.15 to 0.28 V during the decision.
     - high
     - A 430 fF MIM decoupler on VREF inside the array, and each latch samples VREF onto a local capacitor through a switch that opens as SAE rises, so no kick reaches the bus during a decision. The bus moves 0.46 to 0.74 mV.
     - ``trip`` bench, all 16 latches on the bus at the six corners; ``vref_shift_mv`` printed by the column and access benches.
   * - R5
     - A clock stopped in the middle of a read leaves RWL high and RBL released, and in a write leaves WBL off HB.
     - medium
     - The clock may stop only while BUSY is low, and RST_N returns the array to hold without a clock edge.
     - Standby bench stops the clock with BUSY low and prints BUSY there; window bench reset run; controller reset checks in ``tests/rtl``.
   * - R6
     - A stress force on the tristate driver's input never parks WBL at ground.
     - medium
     - A stress-hold state in the controller with HOLD open and the drivers enabled on zero data, entered and left in the order of a write. The write driver needs nothing more. The first read after it waits 384 cycles for HB, 2.3 times its slowest recovery to within 5 mV (0.83 us at ss, 1.32 V, -40 C and at slow).
     - Rows ``bist`` and ``bist_short_hold`` (WAIT 0, 1 and 255 with and without TM_STRESS around the model, whose stress input follows HOLD, WEN and WDATA); ``tests/rtl/bist_test.sh`` with a planted stress hold that leaves data on the drivers; ``make hbrecovery``; one transistor run of the macro at fast, WAIT = 1 with the stress hold, outside CI (no failing bit, HB within 0.3 mV of its tap at the first read).
   * - R7
     - The controller's fill and leakage take standby to 1.64 uW, and a bench that runs the controller in Icarus draws nothing for it.
     - high
     - Fill cells only in the flow, the routed controller in the standby bench, ladder budget 0.7 uA. The flow places no decap cell, and the routed controller draws 0.20 uW at typ.
     - Row ``standby`` with the routed controller in the kit's standard-cell SPICE (array and controller in two runs of the bench); the rows of the bench ``flow``; the planted fault ``ladder_complement_gate``.
   * - R8
     - A 3 um2 MIM breaks the 3 um pitch, and a 1.3 um2 MIM gives too little storage capacitance at bcs.
     - medium
     - CS is 1.4 um by 1.4 um (1.96 um2); retention is judged at the fast corner with bcs capacitors.
     - Window and retention benches at fast; the drawn column, with its cells at a 3.0 um pitch, extracted in every macro bench.
   * - R9
     - At slow and cold a minimum-length transmission gate passes nothing between about 0.43 and 0.66 V.
     - medium
     - Taps between 0.6 and 0.95 VDD and long-channel devices (0.5 um) in the tree and in the park switch. The dead band was overstated: at slow the lowest tap is 0.65 V, and a minimum-length gate passes every level there (430 kOhm at its worst, at 0.54 V), so the long channel is margin.
     - ``holdbias`` bench for every code at the five corners and at the five crossings (``make holdbias``, ``make crossings``); HB within 1 mV of every tap.
   * - R10
     - A checkerboard burst pulls HB down to about 0.74 V, and a standby window taken right after it reads 0.45 uW too much.
     - medium
     - HB settling is a budget. HB is within 4 mV of its tap after a burst (14.4 mV with 20 fF bitlines, against 20 mV) with a 50 fF decoupler, since the parked bitlines already decouple HB. The standby window starts 6.6 us after the clock stops and the bench prints the drift of HB across it, and HOLD opens before WEN closes in every write.
     - Standby bench (``hb_drift_mv``); retention bench counts hold from the end of the last write.
   * - R11
     - The pattern bench at five corners and the other benches may not fit the CI budget.
     - medium
     - Every bench is timed and the times are kept in the README. The first cut took 394 CPU-minutes. Saving only measured nodes, a 10 us step in the retention holds, one latch in the column-level benches, the bench clock off the analog solver and stopped in long holds, and the shorted dummies out of the simulated column bring the whole of ``.ci/run`` to 188.6 CPU-minutes, timed with ``/usr/bin/time`` on a clean clone, with the model bench and the trip bench on the extracted column included. Merging the drawn fingers into ``m`` was tried and withdrawn, because it widened the offset sigma.
     - The timed CI run and its bench times in the README (``scripts/bench_times.py``).
   * - C1
     - Retention is shown for nominal cells, while the worst of 256 cells at fast leaks about 3 times the nominal current through MW's threshold spread.
     - medium
     - The nominal retention at fast is far above 5 us (the stored zero, leaking up through MW, sets it there), so a factor of 3 keeps the worst cell above the limit. A mismatch run of the retention bench at fast is the covering case.
     - Rows ``retention_mismatch`` and ``retention_mismatch_errors`` of the project's configuration: 16 fixed-seed samples of one column (256 cells) at fast, each cell read in five rounds, the figure the earliest crossing of any cell or, where the crossing falls outside the fine reads, the last hold that read every cell right with 60 mV.

The first cut was reviewed by reading its netlists and runs. None of these findings broke a binding row on the schematic, but each made a printed figure or claim untrue.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Writes to other rows hold WBL at the data rail, and at fast a stored zero under a WBL at VDD reads as a one after about 30 us of back-to-back writes of ones. No bench measured it.
     - high
     - The disturb bench measures the write count to the first wrong read. WBL is driven from half a cycle before the word line falls to half a cycle after it returns (R3), and between back-to-back writes HOLD stays open, because its late-close chain is longer than the 2.5 ns gap. A stored zero at fast read wrong after 850 opposite writes on the schematic of the first read path. On the drawn column, extracted, both data read right after 1500 opposite writes (all 60 reads) at fast and at sf. The README gives the refresh rule: every row rewritten within 400 writes to other rows, half of the lowest figure measured.
     - ``disturb`` bench at fast and sf (``make disturb``), outside CI.
   * - F2
     - In the array the first latch's trip point lay 62 mV below VREF at fast with the other 15 latches reading ones, and the one-latch offset bench showed the opposite sign.
     - high
     - The latch samples VREF onto a local capacitor that matches RBL, through a switch that opens as SAE rises, so its kick is common mode. Every read margin is taken from VREF plus the trip point at that corner (``benches/trip_table.inc``), and the offset bench has the array's input network.
     - Project row ``trip`` at the six corners (within 10 mV); row ``sense_offset`` with the floating RBL and the sampled reference.
   * - F3
     - The retention bench read each cell once and interpolated between different cells, so a sample's figure came from 2 to 4 of its 16 cells.
     - medium
     - Every cell is read in every round, every read is checked, and the figure is the earliest crossing of any cell (see G3 for the rounds and the bracket).
     - Rows ``retention``, ``retention_errors``, ``retention_mismatch`` and ``retention_mismatch_errors``.
   * - F4
     - The sense latch had no cross-coupled pMOS pair and its losing branch conducted while SAE was high.
     - high
     - A two-stage StrongARM: a pMOS input pair integrates into two nodes, which drive an nMOS-input regenerating stage with both cross-coupled pairs and reset switches. No current flows after the decision. The input pair and the regenerating stage's input devices are sized so that sigma stayed under 5 mV on the schematic. Drawn and extracted, the latch carries 11 to 14 fF of wire on its inner nodes, and its decision takes 1.81 ns at slow (CI, slowest of 40 offset samples) against the 1.5 ns aim (open item ``latch_decision``).
     - Row ``sense_offset`` at the six corners (40 samples each); row ``read_access`` at slow.

The drawn column was reviewed by reading its netlists, layout and runs and by scratch runs of single benches. None of these findings broke a binding row, but G1 to G4 made printed figures untrue or left the model nothing to agree with.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - Magic gave the latch's half-size dummy on RBL, whose drain and source are both RBL, the whole diffusion of RBL (3.97 pm2, 49.7 um), about 4.3 to 4.9 fF that is not drawn, so the latch in the extracted column tripped 7 to 13.5 mV away from the trip table.
     - high
     - ``scripts/reduce_netlist.py`` gives a MOS whose drain and source are one net its drain's area and perimeter on both sides (one device in the column, one in the latch), with a test cell of known answer in ``tests/cases``.
     - ``tests/pex``; the trip row on the extracted column (G2).
   * - G2
     - The trip bench bisected the latch on a stand-in bitline. On the drawn column the latch tripped at -11.1 mV at slow, outside the row, and a local MIM matched against wire could not follow the capacitor corner.
     - high
     - The trip bench bisects the latch of the extracted column as the macro benches simulate it, its RBL preset through a kit switch on the inner net, within 15 mV and seven halvings. The local node carries a 2.7 um MIM and a drawn comb, so that it moves with the corners as RBL's wire does. The other latches stay on stand-in bitlines, which moved the trip point by 0.0002 mV at typ against extracted columns.
     - Project row ``trip`` at the six corners in CI; ``benches/trip_table.inc`` from the same bench.
   * - G3
     - At fast the zero's margin collapsed between 1.5 and 2 ms, and reads at 1 and 3 ms interpolated in log time printed 2315 us against 1664 us, 39 % long.
     - high
     - The retention bench reads all sixteen cells at 250, 1000, 1240, 1540 and 1910 us, interpolates only between reads within a hold ratio of 1.25, prints a lower bound otherwise, and names the row and datum that set the figure.
     - Rows ``retention``, ``retention_bracketed``, ``retention_errors``, ``retention_mismatch`` and ``retention_mismatch_errors``; ``tests/measure``.
   * - G4
     - At typ, fs and slow the last read at 3 ms came before retention ended, so the model had nothing to agree with at three corners, and VREF 0.07 V at 1.08 V left a stored one at slow 11 mV above the end of retention.
     - high
     - A long-hold bench reads a zero and a one until both cross, coarse and then within a hold ratio of 1.092, with the bench clock and its guard oscillator stopped in the holds and the step capped at 0.1 % of the bracket. VREF is 0.15 V at every supply (H1).
     - Row ``model_agreement`` at the six corners, whose transistor reference is this bench; ``make hbsweep``.
   * - G5
     - The latch takes 55 % of the column's area and its inner wire sets the 1.81 ns decision at slow.
     - medium
     - A compact latch placed by explicit coordinates in two banks, in a redraw once the specification is built.
     - Open items ``latch_decision`` and ``column_pitch``.
   * - G6
     - No slip in the hold path fails a row, so a planted fault there proves nothing; the test mode counts wrong reads while retention ends at 60 mV; the stock fill puts decap cells in the controller.
     - medium
     - The planted fault that moves the model aims at read access, the row with the least headroom among the schematic blocks: the sense-enable buffer written with 1.3 um devices moves the model's SAE_NS from 5.14 to 8.21 ns at slow (read block of the model bench, by hand on a patched copy) and read access past 8 ns. The second circuit fault (the HB1 complement's pMOS gate on HB0) draws 73 uW in standby. The model's leakage table covers WBL at HB, at ground and at VDD for the stress hold, the tester screens margin by moving VREF 60 mV each way, and the flow names fill cells only. The RWL pull-up written at a tenth of its width was tried first and is caught by no row, since it only cuts the zero's margin from 140 to 110 mV at slow.
     - The faults ``sae_buffer_length``, ``ladder_complement_gate`` and ``wait_short`` with the layout fault of ``signoff/column.toml`` in CI; the bench ``bist``; the bench ``flow``; the standby row.

A zero written over a one was found weak at slow after the corners were closed, and again after HOLD reconnected grounded bitlines.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - Slow, 1.08 V: a zero written over a one, then both neighbours written to one, read as a one.
     - high
     - Second kick ramps VNEG until VDD-VNEG tracks the pMOS threshold; VREF 0.15 V.
     - Victim bench, every corner; ss_bcs corner.
   * - H2
     - Write 100 ns after writing 0x0000: the comparator's precharge tap sagged with HB; the victim zero read as a one.
     - high
     - Divider precharged to VDD, dropped by a switched MIM plate; no ladder tap.
     - victim_gap bench, whole macro, slow, ss_bcs.
