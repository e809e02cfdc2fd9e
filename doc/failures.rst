Design failures
===============

Each entry is a failure met while the macro was designed, with its cause and the fix that was kept.

Negative rail kicked the wrong way
   The first wwl_boost had four inverters between BOOST and the kick capacitor, so the kick node followed BOOST and VNEG rose to +0.29 V during the pulse. The kick path now has five stages, and the odd count is what makes VNEG fall.

Written one above VDD
   With MW at 1 um the channel charge released as the word line returns from VNEG puts the written one 0.25 V above VDD at fast (1.57 V on MR's gate oxide) and lifts the zero by 30 mV. MW was shortened to 0.5 um, which leaves 0.14 V of overshoot and doubles the off current, and the retention benches show that the doubling is affordable.

Zero written from an unwritten node
   A first scratch test of the zero write started from whatever the operating point left on SN and showed the same V0 for every MW length. A MIM's internal node also defeats ``.ic`` on SN. Every write test now writes a one first and then the zero.

VNEG over the oxide budget at slow process and 1.32 V
   The ground-referenced clamps that hold VNEG at fast and hot do not conduct at -40 C, so a kick of 0.214 VDD gave 1.60 V at slow process, 1.32 V and -40 C. The kick capacitor was cut by 4 %, which costs about 10 mV of V0 at slow.

Bench time limited by the transient step
   A column run with ``tran 10p`` took eleven minutes for 1 us, because ngspice caps the step at the print step. XSPICE bridges also cut trtol to 1. The benches use a 0.5 ns print step, ``xtrtol=7`` restores the usual truncation tolerance for the bridges, and KLU solves the matrix.

Slow StrongARM at slow and cold
   A StrongARM with a cross-coupled pMOS pair stacked on the input pair took 0.6 to 0.9 ns to decide at slow with 20 mV in, because Vtn plus abs(Vtp) is close to VDD there and the input pair went into triode. The pMOS pair was removed, and the input pair drives the regenerating nMOS pair directly (0.56 ns).

Latch offset set by the regenerating devices
   In the StrongARM the pMOS pair carried most of its mismatch to the input (8 to 13 mV sigma at typ). Without the pMOS pair, with long nMOS and a tail width chosen for the least nMOS effect, sigma is 3 to 5 mV.

Wrong decisions from the SR latch
   A NAND SR latch placed straight on the latch nodes loaded them unequally with its state, and the latch decided wrongly. Inverters now sit between the two.

Trip point moved by the previous decision
   The state of the SR latch moved the trip point by about 1 mV, so a known 20 mV offset read 19.1 mV. The offset bench now fires one decision at RBL plus 300 mV before each step of the bisection.

Kickback cancellation
   Clocked dummy devices, delayed dummies, a split dummy, a clocked input pair and a double-tail latch were each tried against the 3 to 5 fC of kickback per latch. Each one cost more offset, capacitance or time than it saved, and none was kept.

Controller held at x in co-simulation
   A deck that holds RST_N low from time 0 and gives no clock edge during reset leaves the controller unknown, because d_cosim gives Icarus no falling edge on an input that is low from the start. Every deck now clocks twice before RST_N rises.

Parameters in sim_args
   ngspice reads a ``+name=value`` entry of d_cosim's sim_args as a parameter and stops. The pattern choice is a Verilog parameter set when the testbench is built.

Clock bursts skipped in the retention bench
   The first retention bench stopped the transient, altered the clock's pulse to start at the next burst and resumed. An altered pulse registers no breakpoints, so with a 1 us step limit the whole burst fell between two time points and no read was made. The bench now puts one pulse source for each burst in series, each with its pulse count, so every edge is a breakpoint and the hold between bursts runs on long steps.

Word line indices in the window bench
   The first window deck took the first rise of WWL2 and WWL3 as the writes it judges, but rows 1 to 15 are written once as background, so it measured the background zeros as ones (window -1.06 V at typ). The deck now counts the background write.

Ones misread with 75 mV of margin
   In one mismatch sample at fast two ones read at 1 ms and 3 ms came out wrong with 75 mV between VREF and RBL at SAE. The latch's kickback leaves a systematic offset of some tens of millivolts that the six-sigma margin of the specification does not include. This is open, with the kickback budget, in the list of open items.

Hold-bias runs at -40 C
   With the whole column of 256 cells the default sparse solver spent about 20 CPU minutes a run at -40 C, most of it refactoring the matrix. KLU brought a run under a minute, and every bench now uses it.

Tap resistance from an AC analysis
   The tap resistance was first taken from an AC analysis after the transient, whose operating point failed at slow and voided the run. A 10 nA step into a second, unloaded ladder during the transient replaced it.

Hold-bias decoupler too large
   With a 200 fF decoupler and each WBL at its 20 fF budget, HB was still 27.8 mV off its tap 1 us after a burst (ss, 1.32 V, -40 C, code 2). In hold the 16 parked bitlines already decouple HB, so extra capacitance only slowed the recovery. The decoupler is 50 fF (14.4 mV), and a wider tree, which was tried as well, was worse.

Hold bias sampled at the switch edge
   The settled HB was first sampled at the HOLD edge, where the switches' charge injection made it read 8 mV low. It is sampled 5 ns before the edge.

Bench names that the control section could not see
   The access and column decks read ``vref_level``, a netlist parameter, inside ``.control``, and the retention deck probed ``xcolumn.wwl15``, a port that has no node of its own. Each run lost its figure. The decks now pass the reference through ``.csparam`` and probe the top-level ``wwl15``.

Output stage of the two-stage latch deciding early
   With pMOS devices holding the second stage's outputs high, the output stage decided before the input stage had integrated, and the SR latch's uneven load made it read wrong with RBL 21 mV below VREF. The second stage now has nMOS inputs that turn on only when d1 and d2 pass Vtn, and buffers keep the SR latch off its outputs.

Series switches between the input pair and its loads
   pMOS switches between the input pair and d1 and d2 left the pair's drains at VDD in reset. At SAE that charge was dumped onto d1 and d2, so the first stage gave no gain and kicked the inputs by 160 mV. The switches were removed.

Input stage without gain
   A fully-on tail left the input pair in strong inversion with a gain near one, so the mismatch of the second stage reached the input almost undivided. The tail now limits the current (1.5/0.5 um), N1 and N2 are 1.5 um2 each, and the pair is 0.3 um long, because the kit's fixed length spread is large at 0.2 um.

Offset bench reading an unsettled latch
   At slow the offset bench read Q 1.4 ns after SAE, while a latch near its trip point had not settled, and gave a sigma of 41 mV. Q is now read 2.5 ns after SAE, and a trial whose Q lies between 10 % and 90 % of VDD stops the run.

Comparison read as redirection
   In ngspice ``let x = a > b`` redirects the output to a file, so the bisection read every trial as one side. Every comparison in the control sections uses ``gt`` and ``lt``.

Isolation resistor on the latch reference
   An 89 kOhm rhigh between the VREF bus and each latch's local capacitor let each latch's 0.3 V kick reach the bus while SAE was high. The bus and the 16 local nodes settle with about 9 ns, so the bus was still 16 mV low at the next read. A switch that samples VREF onto the local capacitor and opens as SAE rises replaced the resistor.

Reference switch closing too early
   With a floating tail the reference switch closed before the pair's channel charge had returned, which is slow in subthreshold. The bus jumped 32 mV at each SAE fall and was 2.6 mV high at the next read. An nMOS that empties the tail in reset fixed it, and a slower tail decision at slow (1.59 ns) was recovered by a wider tail and a skewed delay chain (1.43 to 1.45 ns).

Coarse step in the trip bench
   A time step of 200 ps gave a different decision from 100 ps near the trip point, so the trip bench runs with 100 ps.

Read bitline wire of the first drawing
   The first complete drawing of the column had 30 fF of wire on RBL against the 7.2 fF estimate, and the extracted column read 7 to 8 bits wrong at slow while the schematic read none. The latch's clock logic was moved under its halves and empty tracks were kept beside RBL and the local reference node, which brought RBL to 22 fF.

Neighbouring storage nodes coupled through the MIM plates
   At the 3 um pitch, adjacent bottom plates 0.4 um apart coupled 0.35 fF each way, and writing a one beside a fresh zero raised it by 46 mV at slow. A Metal5 shield does not fit beside the plate (M5.e). The plate was stretched along the row at the same area and Metal4 at VSS was drawn underneath, which cut the coupling to 0.27 fF.

Unbalanced latch wiring
   The first latch drawing put each net on its own track, which gave 22.4 and 28.3 fF on o1 and o2. One half is now drawn and mirrored, with partner nets strapped across, so the loads are equal by construction. Straps placed beside each net's own rows, rather than at the top of the half, brought o1 and o2 from 49 fF to about 17 fF.

Folded rhigh extracted eight times too long
   The rhigh PCell's ``l`` is the length of one segment, so a 30 um resistor with seven bends extracted as 248 um. The segment is now derived from the total length, with 1.18 um for each bend at a width of 0.5 um.

Estimated wire in the drawn column
   ``cparasitic`` is an ideal element, so LVS refused the column while its schematic carried the two estimated wire capacitors. They were first simply removed, which left the schematic column's RBL 7.2 fF lighter than the latch's local reference capacitor, tuned against the estimated bitline, and moved the trip point by several tens of millivolts. A retention run at ff with wcs passives then read eight ones wrong at 1 ms with about 65 mV of nominal margin. The estimate now sits in a cell of its own (``column_wire``), which the schematic benches include and whose drawn counterpart is empty, because the layout carries its own wire.

One latch on the column with the first-cut latch
   With the first-cut latch, removing the 15 other latches from the column bench made it read 16 of 32 bits wrong, because the latch's kick moved its floating RBL but not the 430 fF VREF bus. The other latches were removed only once the latch sampled its own reference.

Device multiplier on kit capacitors
   An instance with ``m=8`` scaled the MOS devices but not ``cap_cmim`` or ``cparasitic``, and a charge test gave a third of the expected capacitance. The window bench's neighbour cells are separate instances, and ``m`` is used only on MOS-only blocks.

WBL never parked during write bursts
   HOLD is high for only 2.5 ns between back-to-back writes, shorter than its late-close chain, so WBL stays at the data rail for the whole burst and not the 75 % the review assumed. A stored zero at fast reads wrong after 850 opposite writes. This is open.

Disturb runs cut by the bench time limit
   Three disturb runs reached the bench's 60 minute limit and printed nothing. The limit is 120 minutes and the bench stops after 60 right reads.

Reads that the bridge cannot count
   The bench top's 6-bit read count and the 64-entry log of the test harness cannot hold 64 reads. The retention bench top counts finished rounds, and its test keeps its own log.

Extracted columns in the whole macro at slow
   The drawn column reads every bit right at slow on its own (``signoff/column.toml``), but the whole macro with 16 extracted columns reads 8 of 512 bits wrong at slow (pattern bench at slow, scratch configuration with the column and the latch extracted, as ``benches/pex.toml`` does for the column). RBL carries 22 fF of wire against the 7.2 fF estimate, and in the drawn column's own bench at slow a zero written over a one reaches only 0.13 V at SAE against 0.151 V on the latch's sampled reference, reading right only because RBL keeps rising while the latch integrates. Which bits fail in the whole macro has not been traced, and the fix (more read time, a lower reference at 1.08 V or a wider read device) is open.

Retention sample that stops at the last read round
   Mismatch sample 14 of the retention bench at fast stopped with a time step too small at 3.00009 ms, 90 ns into the last read round, after the 3 ms hold. Raising ``itl4`` to 100, cutting the step limit to 1 us and a ``minbreak`` of 10 fs stopped at the same time, while ``reltol=1e-4`` and ``gmin=1e-13`` ran through. With the clock taken off the analog solver (next entry) the sample runs to the end at the kit's default tolerances and gives 335 us with no wrong read.

Time reversal in the Icarus shim
   The clock was moved from an analog pulse source, through an adc bridge, to a d_source table, which cut the column bench's time steps by 44 %. The retention bench then printed seven ``time reversal`` errors in the 1 ms read round, one per read, each about 0.2 ns before a clock edge. A longer bridge delay on Q, a 1 us step limit and a digital marker ahead of each edge did not help, and ``reltol=1e-4`` did at twice the time. A guard now leads every clock edge by 30 ps and drives a 1 uV dac bridge, so the solver takes a breakpoint just ahead of the edge. The step that ends on the edge is then too short to be rejected after d_cosim has seen it, and the runs are clean at 30 % fewer steps than with the pulse source.

Clock table stopped by the transient operating point
   With 16 extracted columns at slow the operating point fails gmin and source stepping, and ngspice falls back to its transient operating point. A d_source clock then never leaves x, and the pattern bench counted 1024 errors with no access made. The clock and its guard are now d_osc oscillators, gated by the deck's ``clock_on`` level through an adc bridge, which keep running after that fallback. Why the operating point fails with the drawn columns, and not with one drawn column or with the schematic, is not traced.

Operating point of an intermediate latch at slow
   An intermediate version of the two-stage latch made the window and pattern decks fail the transient operating point at slow (time step too small), while the first-cut latch and ``reltol=1e-4`` converged. The cause was not traced. The final latch converges in the window bench at slow and fs and in the pattern bench at all five corners of the CI run.

Drawn latch carrying its last decision into the next
   With the extracted latch, the trip bench found no decision between VREF -30 and +30 mV (local MIM 2.95 um, typ), and with larger MIMs it stopped on an unsettled Q. N1 and N2 float while SAE is low, and in the drawing they carry about 14 fF of wire each with 2.9 fF between them, so after a read they were still 60 to 70 mV apart 14 ns later. That moved the next read's trip point by about 11 mV against the previous decision, and a bench that reads the same level twice saw a boundary that is not monotonic (Q high, low, high, low from -10 to +30 mV). The schematic's latch shows no such shift. An nMOS between N1 and N2 on RUN_B, which was tried first, barely conducts with both near 0.9 V and left a 6 mV shift. A pMOS (XEQ, 0.3/0.13 um, split between the halves) on SAE now equalises them in reset, and the trip point after a one, after a zero and from the operating point agree within 1 mV. Its row put the top pMOS of the lower well 21.4 um from its tap (LU.a), so that well has a tap at its top as well.

Local reference capacitor sized against the estimated bitline
   The local MIM (2.95 um) matched RBL with its 7.2 fF estimate. The drawn RBL carries 22 fF of wire, 11 fF of it inside the latch, against 10 fF on the local node. With N1 and N2 equalised, the extracted latch's trip point was +11.6 mV at 2.95 um in a one-latch run, about -30 mV for each um of side. The MIM is 3.35 um. With the faster latch of the next entry the trip bench gives -0.44 mV at typ and -3.8 to +4.5 mV over the corners (extracted latch). ``column_wire`` now carries the drawn wire outside the latch (RBL 11.0 fF, WBL 17.0 fF), and the trip and offset benches take their RBL wire from it.

Drawn latch slower than the trip and offset benches allow
   The first drawn latch took 2.5 ns at typ to bring Q to 90 % with 0.3 mV in, where the schematic takes 1.24 ns, and 4.0 ns at slow. The trip bench stopped at typ on a Q still moving 2.6 ns after SAE, and the offset bench stopped on every sample at typ and slow. The extracted O1 and O2 carried 18.7 fF each with 9.5 fF between them, and moving that coupling to ground alone saved 0.8 ns at slow in a one-latch run. N3 and N4 are now four times as wide, and P3 and P4, XMT, the NAND's pull-downs and the output buffers twice as wide as before. The drawing keeps the trunk places beside O1, O2, N1, N2, RUN_B, Q and QB empty and puts an empty strap row between partner straps. With the new sizes these quiet places saved about 0.5 ns at slow, where they had gained less than 0.1 ns with the first ones. O1 and O2 now carry 14.0 fF with 4.5 fF between them, N1 and N2 11.5 fF with 3.9 fF between them, and RUN_B 25.6 fF with 3.9 fF to SAMPLE. In a one-latch run on the extracted latch Q reaches 90 % 1.62 ns after SAE at typ with 0.3 mV in, and 2.29 ns at slow, where 20 mV take 1.70 ns. The trip bench as committed runs through at all five corners, and the offset bench through 10 samples at typ, fast and sf (extracted). The wider XMT costs about 1 mV of offset sigma, 4.7 mV against 3.7 mV over 20 samples of the offset bench at typ. At slow, 7 of 10 offset samples still stopped on a Q that was between the rails 2.5 ns after SAE, because a trial within about 0.1 mV of the trip point is still regenerating there. Such a trial is inside the latch's metastable window, so the trip and offset benches now end their bisection on it and take its level as the trip point, where they used to stop the run. The offset bench then runs all 10 samples at slow with a sigma of 5.3 mV. The decision with 20 mV in stays 1.72 ns at slow (1.74 ns over the 40 samples of the CI run) against the 1.5 ns aim, and halving the wire on the inner nodes would be needed for that (open item ``latch_decision``).

Zero written over a one at slow
   With the drawn column the whole macro read 112 of 512 bits wrong at slow, every one a zero written over a one. Such a zero ends at 0.43 V (0.23 V for a zero written over a zero), because MW's current falls away near its threshold and the extracted word line couples more charge back as it returns to VDD. The read device then brings RBL only to 0.13 V by the time SAE rises, below the 0.15 V reference, and the latch read it right only where RBL kept rising while it integrated. VREF is now 0.07 V below a supply of 1.14 V. A one then has 74 mV of margin at slow (access bench), such a zero about 60 mV (estimated from its RBL of 0.13 V in the column bench at slow with the old reference), and the macro reads every bit right there (pattern bench at slow, extracted).

Direct pull-up on Q from the latch nodes
   A pMOS from VDD to Q on O1, with its partner from VDD to QB on O2, took a stage out of the rising Q and saved 0.1 to 0.3 ns at slow in a one-latch run. Its gate capacitance follows the state of Q, because with Q low one of the pair sits in saturation and the other in the linear region. The offset bench's mean moved by about 7 mV at typ and its sigma rose, so it was not kept.

Latch fingers of 1 um
   Fingers of at most 1 um made the latch's rows shorter but its lanes to the trunks longer. O1 and O2 then carried 14.9 fF against 14.0 fF with 2 um fingers, and a decision near the trip point took 0.1 ns longer at slow. The drawing keeps 2 um fingers.

Short and long cross-coupled pairs
   At the same area the cross-coupled pairs regenerated more slowly at slow at 0.13 um, with a time constant of 0.23 ns, and at 0.4 to 0.5 um, with 0.2 to 0.3 ns, than at 0.3 um with 0.14 to 0.16 ns. N3 and N4 wider than four times the first size were slower as well. Near 0.5 V at 1.08 V and -40 C both devices of each inverter are close to their threshold, and the pairs stay at 0.3 um.

Tap rows between the cross-coupled pairs
   Leaving out the substrate and well tap rows between the nMOS and pMOS cross-coupled pairs would have taken about 2 um off O1 and O2, but it broke LU.a and LU.b. The wider N3 and N4 also moved XTR more than 20 um from a substrate tie, so a ptap row now sits above XTR.

Output buffers with a low threshold
   At slow SET and RESET both rise to about 0.25 V while O1 and O2 wait near 0.47 V. Buffers with a weak pMOS kept them lower, but SET then rose late and a decision took 0.15 to 0.3 ns longer. The buffers keep their stronger pMOS.

Disturb runs that stopped on a ramp
   On the drawn column both disturb runs at fast reached the bench top's done and printed no count. ``stop when`` takes a plain number, so the run stopped as done passed 0.5 V, while the result bits that change on the same edge were still ramping, and the deck read done as low. The run now stops on a copy of done delayed by about 1 ns, and its runs at fast and sf on the present latch reached it and printed their counts (README, Write disturb and refresh).

Pattern run at slow stopping near its end
   With the resized latch, the whole-macro pattern bench at slow stopped with a time step too small ("cause unrecorded") at 1.2913 us, in its 63rd of 64 accesses. It stops at the same time point every run, with ``itl4=100`` and with ``minbreak=1e-11`` too. A run that saved every node from 1284 ns shows no digital event near it: every Q is steady and the controller's last edge was 2.6 ns earlier. The eight latches of the odd columns were resetting together after SAE fell, with o2, the set-reset input and the reference switch's gate each moving 0.2 to 0.7 V in steps of 0.2 ns, and the next step would not converge at any size. ``trtol=5`` stops at the same point, so the step is not cut by truncation error. ``reltol=1e-4`` runs through with every bit right at twice the time steps, and so do step caps of 250 ps (about 16 % more steps than the stopped run would have taken to its end) and 200 ps. The pattern deck now caps its step at 250 ps. This goes round the stop rather than explaining it: the cause inside the solver is not traced. A netlist with the fingers merged also ran through, and the netlist with only the shorted dummies dropped stops at the same point as Magic's, to the same time step.

Merged fingers widened the offset
   To cut the cost of the macro benches, Magic's netlist was reduced by dropping its shorted dummies and merging fingers on the same nets with the same sizes into one device with ``m`` (117 to 86 devices in the column). Nominal figures moved by no more than two steps of the trip bisection (0.5 mV), and the pattern bench read every bit right at every corner in 15 minutes a corner (17 minutes with only the dummies dropped and the 250 ps step cap), but in the CI run the offset sigma rose at every corner, from 3.3 to 5.1 mV to 4.3 to 6.5 mV over the same 40 samples. The kit divides the threshold and mobility spread by the square root of ``m`` times the area, but draws the width and length spread once an instance, so a device of four merged fingers carries twice the length spread of four fingers apart, and the rise suggests that at 0.3 um this spread is about as large as the threshold's. Only the shorted dummies are dropped now (``scripts/drop_dummies.py``, since replaced by ``scripts/reduce_netlist.py``), which leaves the mismatch as drawn: 5.28 mV at fast over 40 samples (a new draw, since the dummies no longer take draws) against 5.16 mV on Magic's netlist.

Phantom diffusion on the latch's RBL dummy
   Magic gives a MOS whose drain and source are one net the whole diffusion of that net as its source area. The latch's half-size dummy on RBL came out with as = 3.97 pm2 and ps = 49.7 um, about 4.9 fF at typ that is not drawn, and the latch in the extracted column tripped 7 to 13.5 mV away from the trip table, which had been measured on a stand-in bitline. ``scripts/reduce_netlist.py`` (formerly ``drop_dummies.py``) now gives such a device its drain's area and perimeter on both sides, one device in the column and one in the latch, and the trip bench bisects the latch on the extracted column itself.

Local reference MIM that could not follow the capacitor corner
   With the phantom diffusion gone and the victim on the extracted column, the trip point spread from -11.3 mV at slow to +5.0 mV at fast. In a scratch sweep with the local MIM replaced by a fixed capacitor of the same value the spread fell from 15.2 to 4.1 mV, so most of it was the MIM moving 10 % with the capacitor corner while RBL, mostly wire, does not. Part of vlocal's load is now a drawn Metal2 to Metal5 comb of 2 by 2 um beside a 2.7 um MIM, and the trip point lies between -6.97 and +6.00 mV. A 1.5 um MIM with a 2 by 4.35 um comb gave -3.75 to +3.12 mV, but the schematic latch, which cannot carry the comb (an ideal capacitor fails LVS), then sits beyond the offset test's bracket, and a wider comb widened the latch by 3.9 um.

Trip bracket on the preset level
   The kit switch that presets RBL injects charge as it opens, so RBL settles 7 to 10 mV below the preset level. A bracket of 15 mV on the level reached only about 5 mV above the reference at fast. The first end of the bracket now allows 8 mV, and the second is placed with the injection that the first one measured.

Trip trial with floating storage nodes
   At sf with the zeros background one trial stopped with a time step too small at node SAE while the victim column's storage nodes floated. The trip bench now holds the write word lines low, so every storage node sits at HB. A 50 ps step cap also ran through at three times the cost. The change moved the trip point by about 0.7 mV.

Storage-node capacitance with the neighbours held
   The model first decayed 8 to 9 % too slowly at fast. Its C_SN came from a 1 MHz current with the neighbouring storage nodes held, which counts the 0.27 fF coupling to each neighbour, while two zeros side by side decay together and draw no current from each other. C_SN is now measured with the neighbours moving along, and the coupling is added only for a neighbour that holds the other datum.

Read table from rows preset low
   The coarse read table of the model bench gave RBL 557 mV where the column shows 889 mV at the same storage-node level, because the other rows, preset low, clamped RBL through their read devices. A fine sweep with every row near the crossing now replaces the coarse points over its span.

Written zero in the model
   The model first started a written zero at 0.296 V against 0.255 V in the transistor run at fast. The level in the column is 0.278 V right after the write, falls 39 mV when the neighbouring row is written and rises 14 mV when WBL steps from ground to VDD. Written levels are now measured while WBL still holds the data, over three earlier levels, and the model applies the neighbour's write step and the WBL steps.

Block decks at their default parameters
   The model's block decks first ran at their template's defaults, because a later ``.param`` line wins and the template's came after the run's. The run's values now go just before the control section. In the same bench an ngspice note on standard error landed inside an echoed number at fs; standard error now goes to a file of its own, and both are checked.

Bench top built for fewer rounds than the clock
   The first run of the new retention schedule lost its last round, because the bench top was built for five rounds while the clock include held six. ``scripts/rtl_build.sh`` now takes the round count from the clock include, and a test checks that the two agree.

Oscillator that did not pause
   Lowering the frequency of ngspice's ``d_osc`` in a hold does not pause it: it times each edge from the last one, so after a hold at a low frequency the next edge was missed and the clock stuck, or it rose at once. The deck now sets a level in each hold whose half period ends exactly on the first edge after the hold, and over a test of 1 s with 21 restarts every edge fell within 1e-15 s of its grid, with the guard 30 ps ahead.

Clock edge lost at the end of a run
   The first edge after a long hold was lost when its burst was the last of the run, because ngspice drops events within about a millionth of the run's length of its end. The run now goes on for 2e-5 of its length after the last burst.

Margins that moved with the stopped clock
   At fast, 1000 us into the hold, the gated-oscillator bench read a zero's margin of 766 mV, and the bench with the clock stopped reads 837 mV with any step cap from 10 ns to 10 us. The cause is not known. The review's retention figures at fast (the collapse between 1.5 and 2 ms) came from the gated bench, and the stopped bench puts the crossing at 1690 us, close to the 1664 us that the review found with its reads.

Step cap in the fine reads of the long-hold bench
   At typ a cap of 74 us in the fine run gave 12200 us and a cap of 1 ms 11771 us, against 12337 us with the fine run capped at 0.1 % of its bracket (7.4 us) and 12334.9 us with 10 us everywhere. The fine run keeps the 0.1 % cap.

Drawn column judged on Magic's netlist
   With the local reference balanced against the corrected RBL, the drawn column's own sign-off, which still simulated Magic's netlist with the phantom diffusion, read 7 bits wrong at slow (first CI run of this version), while the same column bench on the reduced netlist read every bit right. The phantom 4.9 fF loads RBL against the local reference, so the input pair's kick lands unequally. ``signoff/column.toml`` now names the reduced netlists as the cells' extracted netlists, which signoff checks against the schematic, and ``make column`` runs the extraction with those names left empty, since the netlists that they name are made from it.

Read check against the static trip point
   The model bench checks each read of its block run against the static trip point, and at typ the latch read 19.8 mV of RBL away from it, because RBL is still rising while the latch integrates. The check allows 30 mV, and the bench prints the largest difference as ``read_against_trip_mv`` (-19.6 mV at typ). In a long-hold run at typ on an earlier drawing of the local reference a stored one read wrong with 34.7 mV of margin left, after its 60 mV crossing, so the 60 mV end of retention is what keeps the reads right.

Model trip bisection without a decision
   After the local reference changed, the trip point at fast lay outside the model bench's bracket of 15 mV and the bisection found no decision. The bracket now widens three times over, up to 135 mV, before the bench stops.

Sense enable timed with one latch
   The column slice of the access, column, retention and window benches and of the model's read block drove SAE from the line buffer into its one latch, while in the macro the buffer drives 16. SAE therefore rose early, and read access at slow printed 6.51 ns. The slice now carries the sense-enable gates of the other 15 latches, and access at slow is 6.86 ns (access bench at slow, one run outside CI).

Model bench stopped by a late sense enable
   The trip block of the model bench ends its transient 2.6 ns after the second SAE edge. With the sense-enable buffer written with 1.3 um devices (the planted fault ``sae_buffer_length``, on a patched copy at slow) SAE_A crossed half the supply too late for that window, its measure failed and the bench stopped before the read block, which alone moves SAE_NS from 5.14 to 8.21 ns when run by hand. The fault is caught by the read access row, and the bench's failure is kept as it is, since a bench that cannot measure must fail.

Checkerboard function name
   The controller's function that gives the checkerboard word was first called ``checker``, a SystemVerilog keyword, and did not parse. It is called ``checkerboard``.

Static variable in the test-mode bench
   In Icarus a variable declared with an initialiser inside an ``always`` block is static and set once, so the bench's row decode stuck at -1 after the first write. The variable is now declared first and then assigned.

Model read taken a cycle early
   The model's read port answers READ_DELAY_NS after its read input rises, while the controller selects the row on RWL_SEL a cycle later, after DOUT has been registered. The test-mode bench takes each latch output from the model's margin at the rising SAE, and compares the port's answer when it arrives.

Requests after the end of a test
   The test-mode bench sampled TM_DONE one edge late, before the edge's nonblocking updates, and its random requests then ran a normal access after the test ended. The random requests now stop at TM_DONE.

Standby controller run stopped at sf
   The routed controller's standby run stopped at sf with a time step too small on an internal node of a flip-flop at the fourth clock edge, while slow, fs, typ and fast ran through. A maximum step of 2 ns in place of 20 ns stopped at the same point. With reltol at 1e-4 the run goes through and gives 3.44 uW for the controller at sf (scratch runs on the deck of the bench, not kept), so the controller's run now sets reltol to 1e-4.

Zero written over a one and lifted by both neighbours at slow
   At 1.08 V and -40 C a zero written over a one stopped at 0.39 V before the word line rose, the word line's return lifted it 42 mV and each neighbouring row written to one lifted it another 38 to 49 mV, so it stood at 0.53 V when read. The read device is near its threshold there, RBL reached 58 mV at SAE, and the zero read as a one (victim bench at slow, 75 mV under the trip point; 102 mV under at ss with bcs passives, where the whole macro read 120 of 512 bits wrong). The first kick is a fixed share of VDD, and that share is set by the 1.6 V oxide limit at 1.32 V and -40 C, so at 1.08 V VDD-VNEG was only 1.30 V. Scratch runs of the victim bench at slow put the levers in order: a VNEG 50 mV deeper gave 86 mV of margin and 90 mV deeper 190 mV, a MIM twice as large or an MW twice as wide about 80 mV each, a boost 2.5 ns longer 32 mV, and an MR twice as wide nothing, because the read word line lifts the zero as much as the wider device gains. A passive kick cannot be deeper at 1.08 V than at 1.32 V, so a second kick was added that ramps VNEG until VDD-VNEG reaches a level that tracks the pMOS threshold instead of the supply. Its comparator went through five versions. Two pMOS diodes under VDD and an nMOS comparator gave a level that rose 0.45 V for each volt of supply, 120 mV lower at fs than at slow, and a mismatch sigma of 22 mV with small diodes. A keeper copied from an nMOS at a replica threshold cancelled the comparator's nMOS but drew 19 uA in hold. A reference of pMOS diodes riding on VNEG, and an nMOS comparator standing on a pMOS diode, could not follow VNEG within the boost. The kept version compares 0.4 of VDD-VNEG, taken by a MIM divider precharged from the ladder's 0.6 VDD tap, with one pMOS threshold, which needs no static current and is flat over the supply. VREF, 0.40 V between 1.14 and 1.26 V, left the same zero 129 mV at slow and 1.14 V, and is now 0.15 V at every supply.

Convergence stop at the end of the second kick
   In one slow mismatch sample of the column bench the transient stopped with a time step too small as BOOST fell, while the comparator's 16 um switch and the second kick's return were driven from the first kick's delay chain. A 250 ps step cap or a slightly different sizing ran through, which only moves the stop. The second kick's controls now come from a buffer of their own on BOOST, the first kick's chain keeps its old load and timing, and 16 mismatch samples at slow and 16 at fs run through with every bit right.

Pattern step cap removed
   With the second kick the whole-macro pattern bench runs through at all six corners without the 250 ps step cap that the stop at slow described above had needed, with 13 to 18 % fewer time points (``signoff sim`` of the pattern bench at the six corners, outside CI). The cap was removed to pay for the pattern at ss_bcs in the CI budget. The stop itself was never explained.

Operating point lost with the second kick
   At ss with bcs passives and -20 C the victim bench's operating point failed, through gmin and source stepping and then the transient operating point, where the circuit without the second kick converged. Outside boost two nodes of the second kick floated between off devices: the comparator's source under its switch, and the ramp driver's source above its enable. The switch now sits in the comparator's drain and the enable above the driver, so that both nodes reach a rail in hold, and the run converges. The comparator then stopped about 50 mV lower, and the divider's VNEG side was cut from 7.7 to 6.8 um to bring it back.

Recovery bench without the second kick's divider
   The hold-bias recovery bench simulated the ladder alone, so the divider that the second kick hangs on the 0.6 VDD tap was missing from it, and it gave 0.83 us to within 5 mV at slow. With the idle boost on the tap the bench gives 1.02 us at slow and 1.05 us at ss, 1.32 V, -40 C, still within the test mode's 1.92 us wait. The bench now carries the boost.

Second kick lost after HOLD reconnects the bitlines
   The second kick's divider was precharged from the ladder's 0.6 VDD tap, a node of the same string as HB. When HOLD closed after a write of 0x0000, the sixteen grounded bitlines pulled HB from about 1.0 to 0.62 V and the tap from 0.652 to 0.509 V at slow, and both took about a microsecond to return. Each millivolt lost on the tap lowered the comparator's level by about 2.5 mV, so a write in that time stopped at the first kick's VDD-VNEG. The victim bench missed it: its column slice loads HB with one bitline and writes back to back, so HOLD never closes before the victim's write. The victim_gap bench (whole macro, the victim written 100 ns after a write of 0x0000) read all 16 bits of the zero as a one at slow and ss_bcs, with VDD-VNEG 1.299 and 1.285 V in the victim's write.
   The divider is now precharged to VDD and a third MIM, whose plate falls from VDD to ground at the start of boost, takes it down by a share of VDD, so that only the supply and MIM ratios set the level. Attempts, each with ``signoff sim`` of the vneg bench at the six corners at 1.08 and 1.32 V (scratch, not kept; the old circuit gave 1.447 and 1.577 V at slow): equal plate and VNEG shares gave 1.566 and 1.764 V at slow, because the comparator's gate makes the divider's shares smaller than their MIM ratio; a plate share raised to match the old 0.6 VDD gave 1.511 and 1.727 V, because the plate, driven one inverter after the precharge, landed after the first kick and the ramp ran on before the comparator had settled, and its swing, coupled into VNEG through the divider, deepened the first kick by about 60 mV at slow and 1.32 V; the plate on the first kick's own driver landed with the kick and gave 1.630 V at slow and 1.32 V. The kept version drives the plate from a 4 um inverter, with the first buffer's nMOS and the second's pMOS doubled so it lands before the kick, shrinks the kick MIM from 9 to 6.6 um for the plate's share, doubles the divider's MIM so the comparator's gate is 4 % of it and the level moves less with the MIM corner (ss_bcs 27 mV deeper than slow at 1.08 V, against 39 mV at the smaller size), and slows the ramp enable's second stage to l = 0.7 um, which gives the comparator time to stop the ramp at 1.32 V and -40 C (1.598 V at slow without it). The victim bench at slow then gave 186 mV of zero margin against 249 mV before, with VDD-VNEG 1.439 against 1.452 V in the same bench, and a plate share 0.004 lower brought it to 239 mV. With the comparator's gate at VDD outside boost, the node between the comparator and its switch sat between two off devices, and the victim bench's operating point failed at slow and at ss_bcs at -20 C, as it had before the switch was moved (above); a 0.3 um pMOS on BD now holds that node at VDD outside boost. With it the victim bench's zero margin at slow rose from 239 to 291 mV and at 27 C from 154 to 183 mV, with VDD-VNEG within 2 mV of the run without it; where the gain comes from was not traced. The operating point at -20 C still failed after it at slow and ss_bcs, where the old circuit converges, while -40, -30, -10, 0, 10 and 27 C converged at slow, ss_bcs, fs and typ (``signoff sim`` of the victim bench, not kept). Scratch runs of the failing deck converged when either of the divider's two new MIMs was replaced by a plain capacitor of its value, or left out, and failed with the MIMs resized or the static one moved to ground, so the fault lay in how the operating point's gmin and source stepping meet the MIM model's series resistor and inner node, which sat on the top plate of all three MIMs on the divider's node. The static MIM now has the divider's node on its bottom plate, where its parasitic is one more static part of the divider, and the victim bench converges at slow, ss_bcs, fs and typ at -40, -30, -20, -10, 0, 10 and 27 C and at typ, fast and sf at 50 and 85 C, with every read right and the margins of the other temperatures unchanged (``make vneg`` gives the same figures to the last digit). ``make vneg`` on the kept circuit gives at most 1.585 V nominal and 1.599 V in mismatch (ss_bcs, 1.32 V, -40 C), against 1.581 and 1.580 V before, and victim_gap reads every bit right at slow and ss_bcs.
   The hold-bias recovery bench no longer carries the idle boost, which no longer loads the ladder. Run with the configuration's trapezoidal rule it gave recovery to 5 mV up to 1.6 us later than gear (2.05 against 0.45 us at ff, -40 C) and HB up to 2.5 mV from its tap after 4 us, so it integrates with gear, as its earlier runs had.

Idle gap of the victim_gap top counted twice
   The first cut of ``benches/victim_gap_top.sv`` started its 100 ns gap on any edge where the access index was 2 and GO was high, which is true on every cycle of that access, so the gap came before the third write and again after it, and the first run of the deck ended before its read (errors = 528, every read missing). An Icarus run of the top showed it, and the committed test of the top now checks every access's start time. The gap now starts once, on the edge after the index reaches 3, and a planted copy without the gap fails that test.

CI over its CPU budget with the second kick
   With the second kick, the ss_bcs corner and the victim bench, the whole of ``.ci/run`` on a clean clone of commit a44c761, alone on the machine, took 214.4 CPU-minutes against 200. The second kick added 7 % of Newton iterations to the column bench at typ (one sample, against the same run with the first kick's boost alone, scratch runs not kept). The benches integrated with gear. The trapezoidal rule meets the same truncation tolerance with fewer steps, and scratch runs of the CI decks with it, not kept, read every bit right and gave, against gear: pattern at slow 409 against 583 CPU-s (VDD-VNEG 1.427 against 1.434 V), at ss_bcs 405 against 588 s; retention at fast 1679.4 us both, 86 against 126 s; window at slow 0.7784 against 0.7787 V, 40 against 56 s; victim at slow zero margin 248.8 against 254.7 mV and one 132.0 against 131.0 mV, 32 against 44 s; trip at slow -7.159 against -7.162 mV and one offset sample at slow 2.151 against 2.124 mV, at the same cost. Every configuration now integrates with the trapezoidal rule.
   With the trapezoidal rule, retention mismatch sample 15 at fast stopped with a time step too small at 1240.35 us, 350 ns into the read round that follows a hold on 10 us steps (CI run of 4c857c3, 162 CPU-minutes in all). The trapezoidal rule does not damp the stiff parts of the circuit that the long steps leave behind, and gear does, so the retention bench integrates with gear (``option method=gear`` in its control section). The long-hold reference of the model bench and of ``make hbsweep`` is built from the retention deck, so it integrates with gear too.
   The same run moved two figures by more than the scratch runs had shown, and runs at tighter tolerances (scratch, not kept) tell which rule is nearer. The victim zero's margin at ss_bcs was 248.1 mV with gear and 227.5 mV with the trapezoidal rule, against 228.0 and 230.6 mV with the step capped at 50 ps, so gear had been 19 mV high there. The trip point at fast was 6.00 mV with gear and 7.47 mV with the trapezoidal rule, against 5.48 and 5.46 mV at reltol 1e-4, so there gear is nearer. The trip bench, which gains nothing in time from the trapezoidal rule, integrates with gear, and ``benches/trip_table.inc`` keeps its values from gear. Its first ``option method=gear``, at the top of its control section, did nothing, because the ``reset`` before each background restores the configuration's options (CI run of 2b6f4d6, whose trip figures matched the trapezoidal rule's), so it is now set after each reset.
