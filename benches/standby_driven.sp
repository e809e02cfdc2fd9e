standby bench: supply power of the macro with its routed controller, clock stopped after a checkerboard write, hold ladder on
.include ../circuits/asaki_hold.sp
.include ../circuits/array.sp
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include ../build/netlist/asaki_ctrl.spice
.include macro_env.inc
.include vref_table.inc
.include standby_inputs.inc
.csparam vdd_level={vdd}

* the routed controller on its own supply, driving the array
vctrl vdd_ctrl 0 {vdd}
xctrl clk rst_n we re addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tm_en tm_stress
+ wait_cycles7 wait_cycles6 wait_cycles5 wait_cycles4 wait_cycles3 wait_cycles2 wait_cycles1 wait_cycles0
+ wwl_sel15 wwl_sel14 wwl_sel13 wwl_sel12 wwl_sel11 wwl_sel10 wwl_sel9 wwl_sel8 wwl_sel7 wwl_sel6 wwl_sel5 wwl_sel4 wwl_sel3 wwl_sel2 wwl_sel1 wwl_sel0
+ rwl_sel15 rwl_sel14 rwl_sel13 rwl_sel12 rwl_sel11 rwl_sel10 rwl_sel9 rwl_sel8 rwl_sel7 rwl_sel6 rwl_sel5 rwl_sel4 rwl_sel3 rwl_sel2 rwl_sel1 rwl_sel0
+ boost wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ wen hold pdis sae dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ busy tm_done tm_fails8 tm_fails7 tm_fails6 tm_fails5 tm_fails4 tm_fails3 tm_fails2 tm_fails1 tm_fails0
+ tm_first7 tm_first6 tm_first5 tm_first4 tm_first3 tm_first2 tm_first1 tm_first0 vdd_ctrl 0 asaki_ctrl

xmacro wwl_sel0 wwl_sel1 wwl_sel2 wwl_sel3 wwl_sel4 wwl_sel5 wwl_sel6 wwl_sel7 wwl_sel8 wwl_sel9 wwl_sel10 wwl_sel11 wwl_sel12 wwl_sel13 wwl_sel14 wwl_sel15
+ rwl_sel0 rwl_sel1 rwl_sel2 rwl_sel3 rwl_sel4 rwl_sel5 rwl_sel6 rwl_sel7 rwl_sel8 rwl_sel9 rwl_sel10 rwl_sel11 rwl_sel12 rwl_sel13 rwl_sel14 rwl_sel15
+ boost wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wen hold pdis sae hb2 hb1 hb0 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 asaki_hold

.control
set num_threads=1
save i(vdd) i(vctrl) v(busy) v(xmacro.xarray.hb) v(xmacro.xarray.xcol0.xc0_sn) v(xmacro.xarray.xcol1.xc0_sn) v(xmacro.xarray.xcol0.xc1_sn) v(xmacro.xarray.xcol1.xc1_sn) v(xmacro.xarray.xcol0.xc2_sn) v(xmacro.xarray.xcol1.xc2_sn) v(xmacro.xarray.xcol0.xc3_sn) v(xmacro.xarray.xcol1.xc3_sn) v(xmacro.xarray.xcol0.xc4_sn) v(xmacro.xarray.xcol1.xc4_sn) v(xmacro.xarray.xcol0.xc5_sn) v(xmacro.xarray.xcol1.xc5_sn) v(xmacro.xarray.xcol0.xc6_sn) v(xmacro.xarray.xcol1.xc6_sn) v(xmacro.xarray.xcol0.xc7_sn) v(xmacro.xarray.xcol1.xc7_sn) v(xmacro.xarray.xcol0.xc8_sn) v(xmacro.xarray.xcol1.xc8_sn) v(xmacro.xarray.xcol0.xc9_sn) v(xmacro.xarray.xcol1.xc9_sn) v(xmacro.xarray.xcol0.xc10_sn) v(xmacro.xarray.xcol1.xc10_sn) v(xmacro.xarray.xcol0.xc11_sn) v(xmacro.xarray.xcol1.xc11_sn) v(xmacro.xarray.xcol0.xc12_sn) v(xmacro.xarray.xcol1.xc12_sn) v(xmacro.xarray.xcol0.xc13_sn) v(xmacro.xarray.xcol1.xc13_sn) v(xmacro.xarray.xcol0.xc14_sn) v(xmacro.xarray.xcol1.xc14_sn) v(xmacro.xarray.xcol0.xc15_sn) v(xmacro.xarray.xcol1.xc15_sn)
tran 1n 8u 0 20n

* mean supply power over the last microsecond, once the hold bias has settled
meas tran busy_at_stop find v(busy) at=356n
meas tran array_ua avg i(vdd) from=7u to=8u
meas tran ctrl_ua avg i(vctrl) from=7u to=8u
let array_power_uw = -array_ua*vdd_level*1e6
let ctrl_power_uw = -ctrl_ua*vdd_level*1e6
let power_uw = array_power_uw + ctrl_power_uw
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
print busy_at_stop right_bits hb_drift_mv array_power_uw ctrl_power_uw

* no power figure unless the controller left reset, wrote every checked bit and went idle
if right_bits = 32 & busy_at_stop < vdd_level/2
  print power_uw
else
  echo "standby: the controller did not write the checkerboard and stop, so no power figure"
end
.endc
.end
