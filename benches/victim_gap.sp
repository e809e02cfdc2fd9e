victim gap bench
.include ../circuits/asaki_hold.sp
.include ../circuits/array.sp
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include vref_table.inc
.include ctrl_bridges.inc
.include macro_env.inc

.csparam vdd_level={vdd}

* clock and reset
vclock_on clock_on 0 {vdd}
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

* controller with the access list and checker of benches/victim_gap_top.sv
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/victim_gap_top.vvp"] delay=1n

xmacro wwl_sel0 wwl_sel1 wwl_sel2 wwl_sel3 wwl_sel4 wwl_sel5 wwl_sel6 wwl_sel7 wwl_sel8 wwl_sel9 wwl_sel10 wwl_sel11 wwl_sel12 wwl_sel13 wwl_sel14 wwl_sel15
+ rwl_sel0 rwl_sel1 rwl_sel2 rwl_sel3 rwl_sel4 rwl_sel5 rwl_sel6 rwl_sel7 rwl_sel8 rwl_sel9 rwl_sel10 rwl_sel11 rwl_sel12 rwl_sel13 rwl_sel14 rwl_sel15
+ boost wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15
+ wen hold pdis sae hb2 hb1 hb0 vref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 asaki_hold

.control
set num_threads=1
save v(xmacro.xarray.vneg) v(xmacro.xarray.wwl14) v(xmacro.xarray.hb)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(reads0) v(reads1) v(reads2) v(reads3) v(reads4) v(reads5) v(done)
tran 500p 1320n

.include decode.inc

* an unfinished run counts the missing read as 16 errors
let errors = counted + 16*(1 - reads) + 512*(1 - done)
print errors

* VDD-VNEG of the victim's write after the gap, from its word line's second fall
meas tran t_victim when v(xmacro.xarray.wwl14)=0 fall=2
meas tran wwl_low min v(xmacro.xarray.wwl14) from=$&t_victim
let kick_v = vdd_level - wwl_low
print kick_v
.endc
.end
