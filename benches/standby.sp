standby bench: supply power of the whole array with the clock stopped after a checkerboard write, hold ladder on
.include ../circuits/asaki_hold.sp
.include ../circuits/array.sp
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.csparam vdd_level={vdd}

* clock runs for reset and the 16 writes and stops with busy low
vclock_on clock_on 0 pwl(0 {vdd} 356n {vdd} 356.001n 0)
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/standby_top.vvp"] delay=1n

xmacro wwl_sel0 wwl_sel1 wwl_sel2 wwl_sel3 wwl_sel4 wwl_sel5 wwl_sel6 wwl_sel7 wwl_sel8 wwl_sel9 wwl_sel10 wwl_sel11 wwl_sel12 wwl_sel13 wwl_sel14 wwl_sel15
+ rwl_sel0 rwl_sel1 rwl_sel2 rwl_sel3 rwl_sel4 rwl_sel5 rwl_sel6 rwl_sel7 rwl_sel8 rwl_sel9 rwl_sel10 rwl_sel11 rwl_sel12 rwl_sel13 rwl_sel14 rwl_sel15
+ boost wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wen hold pdis sae hb2 hb1 hb0 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 asaki_hold

.control
set num_threads=1
save i(vdd) v(busy) v(xmacro.xarray.hb)
tran 1n 8u 0 20n

* mean supply power over the last microsecond, once the hold bias has settled
meas tran busy_at_stop find v(busy) at=356n
meas tran supply_ua avg i(vdd) from=7u to=8u
let power_uw = -supply_ua*vdd_level*1e6
print power_uw
meas tran hb_start find v(xmacro.xarray.hb) at=7u
meas tran hb_end find v(xmacro.xarray.hb) at=8u
let hb_drift_mv = 1000*abs(hb_end - hb_start)
print hb_drift_mv
.endc
.end
