victim bench
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include column_slice.inc
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.include trip_table.inc
.csparam vdd_level={vdd}
.csparam vref_cs={vref_level}
.csparam trip_cs={trip_mv}

* clock and reset
vclock_on clock_on 0 {vdd}
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/victim_top.vvp"] delay=1n

.control
set num_threads=1
save v(rwl2) v(rwl14) v(sae_a) v(xcolumn.rbl) v(xcolumn.xc2.sn) v(xcolumn.xc14.sn) v(vneg)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(reads0) v(reads1) v(reads2) v(reads3) v(reads4) v(reads5) v(done)
tran 500p 590n

.include victim_margin.inc

* storage nodes of the two victims as their read word lines rise
meas tran sn_zero find v(xcolumn.xc14.sn) at=$&t_rwl_zero
meas tran sn_one find v(xcolumn.xc2.sn) at=$&t_rwl_one

.include decode.inc
let errors = counted + (2 - reads) + 512*(1 - done)
print errors

meas tran vneg_low min v(vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
.endc
.end
