* controller co-simulation: bridges between the bench top in icarus and the analog nodes
* d_cosim takes the inputs as its first vector and the outputs as its second, buses msb first
* The clock is a digital oscillator gated by the deck's clock_on level, so that no clock edge
* reaches the analog solver (the pulse source that it replaces cost 40 % of the time steps). Its
* rising edges come at 2.65 ns and every 5 ns after, where the pulse source's ramp and the adc
* bridge's delay put them. A d_source table was tried first and stops when ngspice falls back to
* the transient operating point.
* Below vdd/2 the clock_on level also sets the period of both oscillators, which time each edge
* from the one before. A deck stops them in a long hold by dropping clock_on to the level whose
* half period ends on the first edge after the hold (scripts/retention_schedule.py), because a
* gated oscillator still costs the solver its events.
aoscillator clock_on clock_free bench_oscillator
aclock_on [clock_on] [clock_on_d] ctrl_adc
aclock [clock_free clock_on_d] clk_d bench_clock_gate

* The guard puts an analog breakpoint 30 ps ahead of every clock edge, so that the step ending on
* the edge is short. d_cosim cannot step back, and a longer step that ngspice rejects after the
* edge stops the run with a time reversal in the Icarus shim.
aguard_oscillator clock_on guard_free bench_guard_oscillator
aguard_gate [guard_free clock_on_d] guard_d bench_clock_gate
aguard [guard_d] [guard] ctrl_guard
rguard guard 0 1meg
acin [rst_n] [rst_n_d] ctrl_adc
aqin [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] [q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] ctrl_adc_q
actrl [clk_d rst_n_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [wwl_sel15_d wwl_sel14_d wwl_sel13_d wwl_sel12_d wwl_sel11_d wwl_sel10_d wwl_sel9_d wwl_sel8_d wwl_sel7_d wwl_sel6_d wwl_sel5_d wwl_sel4_d wwl_sel3_d wwl_sel2_d wwl_sel1_d wwl_sel0_d rwl_sel15_d rwl_sel14_d rwl_sel13_d rwl_sel12_d rwl_sel11_d rwl_sel10_d rwl_sel9_d rwl_sel8_d rwl_sel7_d rwl_sel6_d rwl_sel5_d rwl_sel4_d rwl_sel3_d rwl_sel2_d rwl_sel1_d rwl_sel0_d boost_d wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d wen_d hold_d pdis_d sae_d busy_d errors9_d errors8_d errors7_d errors6_d errors5_d errors4_d errors3_d errors2_d errors1_d errors0_d reads5_d reads4_d reads3_d reads2_d reads1_d reads0_d done_d] ctrl_cosim
acout [wwl_sel15_d wwl_sel14_d wwl_sel13_d wwl_sel12_d wwl_sel11_d wwl_sel10_d wwl_sel9_d wwl_sel8_d wwl_sel7_d wwl_sel6_d wwl_sel5_d wwl_sel4_d wwl_sel3_d wwl_sel2_d wwl_sel1_d wwl_sel0_d rwl_sel15_d rwl_sel14_d rwl_sel13_d rwl_sel12_d rwl_sel11_d rwl_sel10_d rwl_sel9_d rwl_sel8_d rwl_sel7_d rwl_sel6_d rwl_sel5_d rwl_sel4_d rwl_sel3_d rwl_sel2_d rwl_sel1_d rwl_sel0_d boost_d wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d wen_d hold_d pdis_d sae_d busy_d errors9_d errors8_d errors7_d errors6_d errors5_d errors4_d errors3_d errors2_d errors1_d errors0_d reads5_d reads4_d reads3_d reads2_d reads1_d reads0_d done_d]
+ [wwl_sel15_o wwl_sel14_o wwl_sel13_o wwl_sel12_o wwl_sel11_o wwl_sel10_o wwl_sel9_o wwl_sel8_o wwl_sel7_o wwl_sel6_o wwl_sel5_o wwl_sel4_o wwl_sel3_o wwl_sel2_o wwl_sel1_o wwl_sel0_o rwl_sel15_o rwl_sel14_o rwl_sel13_o rwl_sel12_o rwl_sel11_o rwl_sel10_o rwl_sel9_o rwl_sel8_o rwl_sel7_o rwl_sel6_o rwl_sel5_o rwl_sel4_o rwl_sel3_o rwl_sel2_o rwl_sel1_o rwl_sel0_o boost_o wdata15_o wdata14_o wdata13_o wdata12_o wdata11_o wdata10_o wdata9_o wdata8_o wdata7_o wdata6_o wdata5_o wdata4_o wdata3_o wdata2_o wdata1_o wdata0_o wen_o hold_o pdis_o sae_o busy_o errors9_o errors8_o errors7_o errors6_o errors5_o errors4_o errors3_o errors2_o errors1_o errors0_o reads5_o reads4_o reads3_o reads2_o reads1_o reads0_o done_o] ctrl_dac

.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ctrl_adc_q adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model bench_oscillator d_osc cntl_array=[0 {vdd/2} {vdd}] freq_array=[1e-9 200e6 200e6] duty_cycle=0.5
+ init_phase=-10.8 rise_delay=1p fall_delay=1p
.model bench_guard_oscillator d_osc cntl_array=[0 {vdd/2} {vdd}] freq_array=[1e-9 200e6 200e6] duty_cycle=0.5
+ init_phase=-8.64 rise_delay=1p fall_delay=1p
.model ctrl_guard dac_bridge out_low=0 out_high=1u t_rise=1p t_fall=1p
.model bench_clock_gate d_and rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* a standard cell's drive on every controller output
rwwl_sel15 wwl_sel15_o wwl_sel15 1k
rwwl_sel14 wwl_sel14_o wwl_sel14 1k
rwwl_sel13 wwl_sel13_o wwl_sel13 1k
rwwl_sel12 wwl_sel12_o wwl_sel12 1k
rwwl_sel11 wwl_sel11_o wwl_sel11 1k
rwwl_sel10 wwl_sel10_o wwl_sel10 1k
rwwl_sel9 wwl_sel9_o wwl_sel9 1k
rwwl_sel8 wwl_sel8_o wwl_sel8 1k
rwwl_sel7 wwl_sel7_o wwl_sel7 1k
rwwl_sel6 wwl_sel6_o wwl_sel6 1k
rwwl_sel5 wwl_sel5_o wwl_sel5 1k
rwwl_sel4 wwl_sel4_o wwl_sel4 1k
rwwl_sel3 wwl_sel3_o wwl_sel3 1k
rwwl_sel2 wwl_sel2_o wwl_sel2 1k
rwwl_sel1 wwl_sel1_o wwl_sel1 1k
rwwl_sel0 wwl_sel0_o wwl_sel0 1k
rrwl_sel15 rwl_sel15_o rwl_sel15 1k
rrwl_sel14 rwl_sel14_o rwl_sel14 1k
rrwl_sel13 rwl_sel13_o rwl_sel13 1k
rrwl_sel12 rwl_sel12_o rwl_sel12 1k
rrwl_sel11 rwl_sel11_o rwl_sel11 1k
rrwl_sel10 rwl_sel10_o rwl_sel10 1k
rrwl_sel9 rwl_sel9_o rwl_sel9 1k
rrwl_sel8 rwl_sel8_o rwl_sel8 1k
rrwl_sel7 rwl_sel7_o rwl_sel7 1k
rrwl_sel6 rwl_sel6_o rwl_sel6 1k
rrwl_sel5 rwl_sel5_o rwl_sel5 1k
rrwl_sel4 rwl_sel4_o rwl_sel4 1k
rrwl_sel3 rwl_sel3_o rwl_sel3 1k
rrwl_sel2 rwl_sel2_o rwl_sel2 1k
rrwl_sel1 rwl_sel1_o rwl_sel1 1k
rrwl_sel0 rwl_sel0_o rwl_sel0 1k
rboost boost_o boost 1k
rwdata15 wdata15_o wdata15 1k
rwdata14 wdata14_o wdata14 1k
rwdata13 wdata13_o wdata13 1k
rwdata12 wdata12_o wdata12 1k
rwdata11 wdata11_o wdata11 1k
rwdata10 wdata10_o wdata10 1k
rwdata9 wdata9_o wdata9 1k
rwdata8 wdata8_o wdata8 1k
rwdata7 wdata7_o wdata7 1k
rwdata6 wdata6_o wdata6 1k
rwdata5 wdata5_o wdata5 1k
rwdata4 wdata4_o wdata4 1k
rwdata3 wdata3_o wdata3 1k
rwdata2 wdata2_o wdata2 1k
rwdata1 wdata1_o wdata1 1k
rwdata0 wdata0_o wdata0 1k
rwen wen_o wen 1k
rhold hold_o hold 1k
rpdis pdis_o pdis 1k
rsae sae_o sae 1k
rbusy busy_o busy 1k
rerrors9 errors9_o errors9 1k
rerrors8 errors8_o errors8 1k
rerrors7 errors7_o errors7 1k
rerrors6 errors6_o errors6 1k
rerrors5 errors5_o errors5 1k
rerrors4 errors4_o errors4 1k
rerrors3 errors3_o errors3 1k
rerrors2 errors2_o errors2 1k
rerrors1 errors1_o errors1 1k
rerrors0 errors0_o errors0 1k
rreads5 reads5_o reads5 1k
rreads4 reads4_o reads4 1k
rreads3 reads3_o reads3 1k
rreads2 reads2_o reads2 1k
rreads1 reads1_o reads1 1k
rreads0 reads0_o reads0 1k
rdone done_o done 1k
