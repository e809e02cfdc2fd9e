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
