standby bench, array: supply power with the clock stopped after a checkerboard write, hold ladder on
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
save i(vdd) v(busy) v(xmacro.xarray.hb) v(xmacro.xarray.xcol0.xc0_sn) v(xmacro.xarray.xcol1.xc0_sn) v(xmacro.xarray.xcol0.xc1_sn) v(xmacro.xarray.xcol1.xc1_sn) v(xmacro.xarray.xcol0.xc2_sn) v(xmacro.xarray.xcol1.xc2_sn) v(xmacro.xarray.xcol0.xc3_sn) v(xmacro.xarray.xcol1.xc3_sn) v(xmacro.xarray.xcol0.xc4_sn) v(xmacro.xarray.xcol1.xc4_sn) v(xmacro.xarray.xcol0.xc5_sn) v(xmacro.xarray.xcol1.xc5_sn) v(xmacro.xarray.xcol0.xc6_sn) v(xmacro.xarray.xcol1.xc6_sn) v(xmacro.xarray.xcol0.xc7_sn) v(xmacro.xarray.xcol1.xc7_sn) v(xmacro.xarray.xcol0.xc8_sn) v(xmacro.xarray.xcol1.xc8_sn) v(xmacro.xarray.xcol0.xc9_sn) v(xmacro.xarray.xcol1.xc9_sn) v(xmacro.xarray.xcol0.xc10_sn) v(xmacro.xarray.xcol1.xc10_sn) v(xmacro.xarray.xcol0.xc11_sn) v(xmacro.xarray.xcol1.xc11_sn) v(xmacro.xarray.xcol0.xc12_sn) v(xmacro.xarray.xcol1.xc12_sn) v(xmacro.xarray.xcol0.xc13_sn) v(xmacro.xarray.xcol1.xc13_sn) v(xmacro.xarray.xcol0.xc14_sn) v(xmacro.xarray.xcol1.xc14_sn) v(xmacro.xarray.xcol0.xc15_sn) v(xmacro.xarray.xcol1.xc15_sn)
tran 1n 8u 0 20n

* mean supply power over the last microsecond, once the hold bias has settled
meas tran busy_at_stop find v(busy) at=356n
meas tran supply_ua avg i(vdd) from=7u to=8u
let array_power_uw = -supply_ua*vdd_level*1e6
meas tran hb_start find v(xmacro.xarray.hb) at=7u
meas tran hb_end find v(xmacro.xarray.hb) at=8u
let hb_drift_mv = 1000*abs(hb_end - hb_start)
* written data in columns 0 and 1 of every row: bit i of row r is r[0] xor (i odd), and a one leaves SN high.
* The extracted column names each storage node xcR_sn. A probe that fails leaves its bit uncounted.
let right_bits = 0
meas tran sn_r0_c0 find v(xmacro.xarray.xcol0.xc0_sn) at=8u
let right_bits = right_bits + (sn_r0_c0 lt vdd_level/2)
meas tran sn_r0_c1 find v(xmacro.xarray.xcol1.xc0_sn) at=8u
let right_bits = right_bits + (sn_r0_c1 gt vdd_level/2)
meas tran sn_r1_c0 find v(xmacro.xarray.xcol0.xc1_sn) at=8u
let right_bits = right_bits + (sn_r1_c0 gt vdd_level/2)
meas tran sn_r1_c1 find v(xmacro.xarray.xcol1.xc1_sn) at=8u
let right_bits = right_bits + (sn_r1_c1 lt vdd_level/2)
meas tran sn_r2_c0 find v(xmacro.xarray.xcol0.xc2_sn) at=8u
let right_bits = right_bits + (sn_r2_c0 lt vdd_level/2)
meas tran sn_r2_c1 find v(xmacro.xarray.xcol1.xc2_sn) at=8u
let right_bits = right_bits + (sn_r2_c1 gt vdd_level/2)
meas tran sn_r3_c0 find v(xmacro.xarray.xcol0.xc3_sn) at=8u
let right_bits = right_bits + (sn_r3_c0 gt vdd_level/2)
meas tran sn_r3_c1 find v(xmacro.xarray.xcol1.xc3_sn) at=8u
let right_bits = right_bits + (sn_r3_c1 lt vdd_level/2)
meas tran sn_r4_c0 find v(xmacro.xarray.xcol0.xc4_sn) at=8u
let right_bits = right_bits + (sn_r4_c0 lt vdd_level/2)
meas tran sn_r4_c1 find v(xmacro.xarray.xcol1.xc4_sn) at=8u
let right_bits = right_bits + (sn_r4_c1 gt vdd_level/2)
meas tran sn_r5_c0 find v(xmacro.xarray.xcol0.xc5_sn) at=8u
let right_bits = right_bits + (sn_r5_c0 gt vdd_level/2)
meas tran sn_r5_c1 find v(xmacro.xarray.xcol1.xc5_sn) at=8u
let right_bits = right_bits + (sn_r5_c1 lt vdd_level/2)
meas tran sn_r6_c0 find v(xmacro.xarray.xcol0.xc6_sn) at=8u
let right_bits = right_bits + (sn_r6_c0 lt vdd_level/2)
meas tran sn_r6_c1 find v(xmacro.xarray.xcol1.xc6_sn) at=8u
let right_bits = right_bits + (sn_r6_c1 gt vdd_level/2)
meas tran sn_r7_c0 find v(xmacro.xarray.xcol0.xc7_sn) at=8u
let right_bits = right_bits + (sn_r7_c0 gt vdd_level/2)
meas tran sn_r7_c1 find v(xmacro.xarray.xcol1.xc7_sn) at=8u
let right_bits = right_bits + (sn_r7_c1 lt vdd_level/2)
meas tran sn_r8_c0 find v(xmacro.xarray.xcol0.xc8_sn) at=8u
let right_bits = right_bits + (sn_r8_c0 lt vdd_level/2)
meas tran sn_r8_c1 find v(xmacro.xarray.xcol1.xc8_sn) at=8u
let right_bits = right_bits + (sn_r8_c1 gt vdd_level/2)
meas tran sn_r9_c0 find v(xmacro.xarray.xcol0.xc9_sn) at=8u
let right_bits = right_bits + (sn_r9_c0 gt vdd_level/2)
meas tran sn_r9_c1 find v(xmacro.xarray.xcol1.xc9_sn) at=8u
let right_bits = right_bits + (sn_r9_c1 lt vdd_level/2)
meas tran sn_r10_c0 find v(xmacro.xarray.xcol0.xc10_sn) at=8u
let right_bits = right_bits + (sn_r10_c0 lt vdd_level/2)
meas tran sn_r10_c1 find v(xmacro.xarray.xcol1.xc10_sn) at=8u
let right_bits = right_bits + (sn_r10_c1 gt vdd_level/2)
meas tran sn_r11_c0 find v(xmacro.xarray.xcol0.xc11_sn) at=8u
let right_bits = right_bits + (sn_r11_c0 gt vdd_level/2)
meas tran sn_r11_c1 find v(xmacro.xarray.xcol1.xc11_sn) at=8u
let right_bits = right_bits + (sn_r11_c1 lt vdd_level/2)
meas tran sn_r12_c0 find v(xmacro.xarray.xcol0.xc12_sn) at=8u
let right_bits = right_bits + (sn_r12_c0 lt vdd_level/2)
meas tran sn_r12_c1 find v(xmacro.xarray.xcol1.xc12_sn) at=8u
let right_bits = right_bits + (sn_r12_c1 gt vdd_level/2)
meas tran sn_r13_c0 find v(xmacro.xarray.xcol0.xc13_sn) at=8u
let right_bits = right_bits + (sn_r13_c0 gt vdd_level/2)
meas tran sn_r13_c1 find v(xmacro.xarray.xcol1.xc13_sn) at=8u
let right_bits = right_bits + (sn_r13_c1 lt vdd_level/2)
meas tran sn_r14_c0 find v(xmacro.xarray.xcol0.xc14_sn) at=8u
let right_bits = right_bits + (sn_r14_c0 lt vdd_level/2)
meas tran sn_r14_c1 find v(xmacro.xarray.xcol1.xc14_sn) at=8u
let right_bits = right_bits + (sn_r14_c1 gt vdd_level/2)
meas tran sn_r15_c0 find v(xmacro.xarray.xcol0.xc15_sn) at=8u
let right_bits = right_bits + (sn_r15_c0 gt vdd_level/2)
meas tran sn_r15_c1 find v(xmacro.xarray.xcol1.xc15_sn) at=8u
let right_bits = right_bits + (sn_r15_c1 lt vdd_level/2)
print busy_at_stop right_bits hb_drift_mv array_power_uw
.endc
.end
