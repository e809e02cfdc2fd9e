column bench
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include column_slice.inc
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.csparam vdd_level={vdd}
.csparam vref_cs={vref_level}

* clock and reset
vclock_on clock_on 0 {vdd}
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/column_top.vvp"] delay=1n

.control
set num_threads=1
save v(vref)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(reads0) v(reads1) v(reads2) v(reads3) v(reads4) v(reads5) v(done)
tran 500p 1340n

.include decode.inc
let errors = counted + (32 - reads) + 512*(1 - done)
print errors

* reference shift while the latches fire
meas tran vref_high max v(vref) from=40n to=1340n
meas tran vref_low min v(vref) from=40n to=1340n
let vref_shift_mv = 1000*(vref_high - vref_cs)
if vref_cs - vref_low > vref_high - vref_cs
  let vref_shift_mv = 1000*(vref_cs - vref_low)
end
print vref_shift_mv
.endc
.end
