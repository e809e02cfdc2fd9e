window bench: stored one minus stored zero at the onset of hold, after word line coupling, on the whole array
.include ../circuits/asaki_hold.sp
.include ../circuits/array.sp
.include ../circuits/column.sp
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.csparam vdd_level={vdd}
* clock and reset
vclk clk_s 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclk clk_s clk 1k
cclk clk 0 5f

* reset in cycle 2 of the write of 0x0000 to row 2 (cycle 78 counted from the first access at 32.5 ns)
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd} 425n {vdd} 425.1n 0 426.5n 0 426.6n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/window_top.vvp"] delay=1n

xmacro wwl_sel0 wwl_sel1 wwl_sel2 wwl_sel3 wwl_sel4 wwl_sel5 wwl_sel6 wwl_sel7 wwl_sel8 wwl_sel9 wwl_sel10 wwl_sel11 wwl_sel12 wwl_sel13 wwl_sel14 wwl_sel15
+ rwl_sel0 rwl_sel1 rwl_sel2 rwl_sel3 rwl_sel4 rwl_sel5 rwl_sel6 rwl_sel7 rwl_sel8 rwl_sel9 rwl_sel10 rwl_sel11 rwl_sel12 rwl_sel13 rwl_sel14 rwl_sel15
+ boost wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wen hold pdis sae hb2 hb1 hb0 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 asaki_hold

.control
set num_threads=1
tran 500p 600n

* storage nodes 2 ns after each written word line is back at vdd; rows 1 to 15 are
* written once first, as background
let vtrip = vdd_level/2
meas tran t_row0_ones when v(xmacro.xarray.wwl0)=vtrip rise=1
meas tran t_row0_zeros when v(xmacro.xarray.wwl0)=vtrip rise=2
meas tran t_row0_mixed when v(xmacro.xarray.wwl0)=vtrip rise=3
meas tran t_row2_ones when v(xmacro.xarray.wwl2)=vtrip rise=2
meas tran t_row2_cut when v(xmacro.xarray.wwl2)=vtrip rise=3
meas tran t_row3_ones when v(xmacro.xarray.wwl3)=vtrip rise=2
let at_a = t_row0_ones + 2n
let at_b = t_row0_zeros + 2n
let at_c = t_row0_mixed + 2n
let at_d = t_row2_ones + 2n
let at_e = t_row2_cut + 2n
let at_f = t_row3_ones + 2n
meas tran one_row0_col0 find v(xmacro.xarray.xcol0.xc0.sn) at=$&at_a
meas tran one_row0_col15 find v(xmacro.xarray.xcol15.xc0.sn) at=$&at_a
meas tran zero_row0_col0 find v(xmacro.xarray.xcol0.xc0.sn) at=$&at_b
meas tran zero_row0_col15 find v(xmacro.xarray.xcol15.xc0.sn) at=$&at_b
meas tran zero_mixed_col0 find v(xmacro.xarray.xcol0.xc0.sn) at=$&at_c
meas tran one_mixed_col1 find v(xmacro.xarray.xcol1.xc0.sn) at=$&at_c
meas tran one_row2_col0 find v(xmacro.xarray.xcol0.xc2.sn) at=$&at_d
meas tran zero_row2_cut find v(xmacro.xarray.xcol0.xc2.sn) at=$&at_e
meas tran zero_mixed_reset find v(xmacro.xarray.xcol0.xc0.sn) at=$&at_e
meas tran one_mixed_reset find v(xmacro.xarray.xcol1.xc0.sn) at=$&at_e
meas tran zero_row1_reset find v(xmacro.xarray.xcol0.xc1.sn) at=$&at_e
meas tran one_row3_col0 find v(xmacro.xarray.xcol0.xc3.sn) at=$&at_f
meas tran boost_at_reset find v(boost) at=425.05n

.include decode.inc
let errors = counted + 16*(3 - reads) + 512*(1 - done)
print errors

meas tran vneg_low min v(xmacro.xarray.vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
.endc
.end
