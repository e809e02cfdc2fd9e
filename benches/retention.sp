retention bench
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include column_slice.inc
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.include trip_table.inc
.csparam vdd_level={vdd}
.csparam trip_cs={trip_mv}

* clock in bursts: 71 edges for reset and the writes, then 73 for each round of 16 reads at
* about 4, 100, 1000 and 3000 us. Each row is read 20 ns after the one before, as it was written,
* so every cell of a round has the same hold.
vclock_on clock_on 0 pwl(0 {vdd} 356n {vdd} 356.001n 0
+ 4001n 0 4001.001n {vdd} 4366n {vdd} 4366.001n 0
+ 100001n 0 100001.001n {vdd} 100366n {vdd} 100366.001n 0
+ 1000001n 0 1000001.001n {vdd} 1000366n {vdd} 1000366.001n 0
+ 3000001n 0 3000001.001n {vdd} 3000366n {vdd} 3000366.001n 0)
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
tran 1n 3000380n 0 10u

print vdd_level
print trip_cs

* end of each row's write
let vtrip = vdd_level/2
let write_ends = vector(16)
let row = 0
while row < 16
  meas tran write_end when v(wwl$&row)=vtrip rise=1
  let write_ends[row] = write_end
  unlet write_end
  let row = row + 1
end

* rbl, reference and latch output of every read; the latch output is taken as sae falls,
* when the controller registers it
let read = 0
while read < 64
  let round = floor(read/16)
  let row = read - 16*round
  let edge = read + 1
  meas tran sae_rise when v(sae_a)=vtrip rise=$&edge
  meas tran rbl_at_sae find v(xcolumn.rbl) when v(sae_a)=vtrip rise=$&edge
  meas tran ref_at_sae find v(vref) when v(sae_a)=vtrip rise=$&edge
  meas tran q_at_sae find v(q0) when v(sae_a)=vtrip fall=$&edge
  let hold_us = 1e6*(sae_rise - write_ends[row])
  let rbl_mv = 1000*rbl_at_sae
  let ref_mv = 1000*ref_at_sae
  echo "hold_us_{$&round}_{$&row} = $&hold_us"
  echo "rbl_mv_{$&round}_{$&row} = $&rbl_mv"
  echo "ref_mv_{$&round}_{$&row} = $&ref_mv"
  echo "q_v_{$&round}_{$&row} = $&q_at_sae"
  unlet sae_rise rbl_at_sae ref_at_sae q_at_sae hold_us
  let read = read + 1
end

* wrong reads as the bench top counted them; an unfinished run counts 16 for each missing round
.include decode.inc
let wrong_reads = counted + 16*(4 - reads) + 512*(1 - done)
print wrong_reads

meas tran vneg_low min v(vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
.endc
.end
