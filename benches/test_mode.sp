test-mode bench: one retention test of the whole macro with a stress hold
.include ../circuits/asaki_hold.sp
.include ../circuits/array.sp
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include vref_table.inc
.include macro_env.inc

.csparam vdd_level={vdd}

* clock and reset
vclock_on clock_on 0 {vdd}
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

* controller bridges as in ctrl_bridges.inc, with the test results in place of the pattern checker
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
+ [wwl_sel15_d wwl_sel14_d wwl_sel13_d wwl_sel12_d wwl_sel11_d wwl_sel10_d wwl_sel9_d wwl_sel8_d wwl_sel7_d wwl_sel6_d wwl_sel5_d wwl_sel4_d wwl_sel3_d wwl_sel2_d wwl_sel1_d wwl_sel0_d rwl_sel15_d rwl_sel14_d rwl_sel13_d rwl_sel12_d rwl_sel11_d rwl_sel10_d rwl_sel9_d rwl_sel8_d rwl_sel7_d rwl_sel6_d rwl_sel5_d rwl_sel4_d rwl_sel3_d rwl_sel2_d rwl_sel1_d rwl_sel0_d boost_d wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d wen_d hold_d pdis_d sae_d busy_d tm_done_d tm_fails8_d tm_fails7_d tm_fails6_d tm_fails5_d tm_fails4_d tm_fails3_d tm_fails2_d tm_fails1_d tm_fails0_d tm_first7_d tm_first6_d tm_first5_d tm_first4_d tm_first3_d tm_first2_d tm_first1_d tm_first0_d] ctrl_cosim
acout [wwl_sel15_d wwl_sel14_d wwl_sel13_d wwl_sel12_d wwl_sel11_d wwl_sel10_d wwl_sel9_d wwl_sel8_d wwl_sel7_d wwl_sel6_d wwl_sel5_d wwl_sel4_d wwl_sel3_d wwl_sel2_d wwl_sel1_d wwl_sel0_d rwl_sel15_d rwl_sel14_d rwl_sel13_d rwl_sel12_d rwl_sel11_d rwl_sel10_d rwl_sel9_d rwl_sel8_d rwl_sel7_d rwl_sel6_d rwl_sel5_d rwl_sel4_d rwl_sel3_d rwl_sel2_d rwl_sel1_d rwl_sel0_d boost_d wdata15_d wdata14_d wdata13_d wdata12_d wdata11_d wdata10_d wdata9_d wdata8_d wdata7_d wdata6_d wdata5_d wdata4_d wdata3_d wdata2_d wdata1_d wdata0_d wen_d hold_d pdis_d sae_d busy_d tm_done_d tm_fails8_d tm_fails7_d tm_fails6_d tm_fails5_d tm_fails4_d tm_fails3_d tm_fails2_d tm_fails1_d tm_fails0_d tm_first7_d tm_first6_d tm_first5_d tm_first4_d tm_first3_d tm_first2_d tm_first1_d tm_first0_d]
+ [wwl_sel15_o wwl_sel14_o wwl_sel13_o wwl_sel12_o wwl_sel11_o wwl_sel10_o wwl_sel9_o wwl_sel8_o wwl_sel7_o wwl_sel6_o wwl_sel5_o wwl_sel4_o wwl_sel3_o wwl_sel2_o wwl_sel1_o wwl_sel0_o rwl_sel15_o rwl_sel14_o rwl_sel13_o rwl_sel12_o rwl_sel11_o rwl_sel10_o rwl_sel9_o rwl_sel8_o rwl_sel7_o rwl_sel6_o rwl_sel5_o rwl_sel4_o rwl_sel3_o rwl_sel2_o rwl_sel1_o rwl_sel0_o boost_o wdata15_o wdata14_o wdata13_o wdata12_o wdata11_o wdata10_o wdata9_o wdata8_o wdata7_o wdata6_o wdata5_o wdata4_o wdata3_o wdata2_o wdata1_o wdata0_o wen_o hold_o pdis_o sae_o busy_o tm_done_o tm_fails8_o tm_fails7_o tm_fails6_o tm_fails5_o tm_fails4_o tm_fails3_o tm_fails2_o tm_fails1_o tm_fails0_o tm_first7_o tm_first6_o tm_first5_o tm_first4_o tm_first3_o tm_first2_o tm_first1_o tm_first0_o] ctrl_dac

.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model ctrl_adc_q adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=100p fall_delay=100p
.model bench_oscillator d_osc cntl_array=[0 {vdd/2} {vdd}] freq_array=[1e-9 200e6 200e6] duty_cycle=0.5
+ init_phase=-10.8 rise_delay=1p fall_delay=1p
.model bench_guard_oscillator d_osc cntl_array=[0 {vdd/2} {vdd}] freq_array=[1e-9 200e6 200e6] duty_cycle=0.5
+ init_phase=-8.64 rise_delay=1p fall_delay=1p
.model ctrl_guard dac_bridge out_low=0 out_high=1u t_rise=1p t_fall=1p
.model bench_clock_gate d_and rise_delay=1p fall_delay=1p
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_mode_top.vvp"] delay=1n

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
rtm_done tm_done_o tm_done 1k
rtm_fails8 tm_fails8_o tm_fails8 1k
rtm_fails7 tm_fails7_o tm_fails7 1k
rtm_fails6 tm_fails6_o tm_fails6 1k
rtm_fails5 tm_fails5_o tm_fails5 1k
rtm_fails4 tm_fails4_o tm_fails4 1k
rtm_fails3 tm_fails3_o tm_fails3 1k
rtm_fails2 tm_fails2_o tm_fails2 1k
rtm_fails1 tm_fails1_o tm_fails1 1k
rtm_fails0 tm_fails0_o tm_fails0 1k
rtm_first7 tm_first7_o tm_first7 1k
rtm_first6 tm_first6_o tm_first6 1k
rtm_first5 tm_first5_o tm_first5 1k
rtm_first4 tm_first4_o tm_first4 1k
rtm_first3 tm_first3_o tm_first3 1k
rtm_first2 tm_first2_o tm_first2 1k
rtm_first1 tm_first1_o tm_first1 1k
rtm_first0 tm_first0_o tm_first0 1k

xmacro wwl_sel0 wwl_sel1 wwl_sel2 wwl_sel3 wwl_sel4 wwl_sel5 wwl_sel6 wwl_sel7 wwl_sel8 wwl_sel9 wwl_sel10 wwl_sel11 wwl_sel12 wwl_sel13 wwl_sel14 wwl_sel15
+ rwl_sel0 rwl_sel1 rwl_sel2 rwl_sel3 rwl_sel4 rwl_sel5 rwl_sel6 rwl_sel7 rwl_sel8 rwl_sel9 rwl_sel10 rwl_sel11 rwl_sel12 rwl_sel13 rwl_sel14 rwl_sel15
+ boost wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wen hold pdis sae hb2 hb1 hb0 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 asaki_hold

.control
set num_threads=1
save v(xmacro.xarray.hb) v(xmacro.xarray.vneg) v(busy) v(tm_done) v(pdis) v(hold)
+ v(tm_fails0) v(tm_fails1) v(tm_fails2) v(tm_fails3) v(tm_fails4) v(tm_fails5) v(tm_fails6) v(tm_fails7) v(tm_fails8) v(tm_first0) v(tm_first1) v(tm_first2) v(tm_first3) v(tm_first4) v(tm_first5) v(tm_first6) v(tm_first7)
* 16 writes, 1024 cycles of stress hold, 384 cycles of recovery and 16 reads, with the step capped as in the pattern deck
tran 500p 7850n 0 250p

let last = length(time) - 1
let half = vdd_level/2
let tm_fails = 1*(v(tm_fails0)[last] gt half) + 2*(v(tm_fails1)[last] gt half) + 4*(v(tm_fails2)[last] gt half) + 8*(v(tm_fails3)[last] gt half) + 16*(v(tm_fails4)[last] gt half) + 32*(v(tm_fails5)[last] gt half) + 64*(v(tm_fails6)[last] gt half) + 128*(v(tm_fails7)[last] gt half) + 256*(v(tm_fails8)[last] gt half)
let tm_first = 1*(v(tm_first0)[last] gt half) + 2*(v(tm_first1)[last] gt half) + 4*(v(tm_first2)[last] gt half) + 8*(v(tm_first3)[last] gt half) + 16*(v(tm_first4)[last] gt half) + 32*(v(tm_first5)[last] gt half) + 64*(v(tm_first6)[last] gt half) + 128*(v(tm_first7)[last] gt half)
let tm_done = v(tm_done)[last] gt half
let busy_end = v(busy)[last] gt half
print tm_fails tm_first tm_done busy_end

* HB when the first read starts, the first PDIS fall after the stress hold
meas tran stress_end when v(hold)=$&half rise=last
meas tran read_start when v(pdis)=$&half fall=1
meas tran hb_read_v find v(xmacro.xarray.hb) at=$&read_start
meas tran hb_before_v find v(xmacro.xarray.hb) at=300n
meas tran hb_end_v find v(xmacro.xarray.hb) at=7840n
let recovery_ns = 1e9*(read_start - stress_end)
print hb_before_v hb_read_v hb_end_v recovery_ns

meas tran vneg_low min v(xmacro.xarray.vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
.endc
.end
