retention bench
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include column_slice.inc
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.include trip_table.inc
.include retention_clock.inc
.csparam vdd_level={vdd}
.csparam trip_cs={trip_mv}

* Each row is read 20 ns after the one before, as it was written, so every cell of a round has the
* same hold. retention_clock.inc holds the clock bursts, one for reset and the writes and one for
* each round, with the oscillators stopped in between.
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/retention_top.vvp"] delay=1n

.control
set num_threads=1
save v(xcolumn.rbl) v(vref) v(sae_a) v(q0) v(vneg)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(reads0) v(reads1) v(reads2) v(reads3) v(reads4) v(reads5) v(done)
* Integrate with gear here: the trapezoidal rule, which the configuration sets, stopped mismatch sample 15 at
* fast with a time step too small 350 ns into the read round after a hold on 10 us steps, and gear damps what
* the long steps leave behind.
option method=gear
tran 1n $&retention_stop 0 $&retention_step
.include retention_reads.inc
.endc
.end
