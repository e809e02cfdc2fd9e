* hold, rbl, reference and latch output of every read of a retention run (control section)
print vdd_level
print trip_cs
print retention_rounds
print retention_rows

* rows read in each round
let read_rows = vector(16)
let per_round = 0
let bit = 0
let rest = retention_rows
while bit < 16
  if rest - 2*floor(rest/2) > 0.5
    let read_rows[per_round] = bit
    let per_round = per_round + 1
  end
  let rest = floor(rest/2)
  let bit = bit + 1
end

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

* the latch output is taken as sae falls, when the controller registers it
let read = 0
let reads_total = retention_rounds*per_round
while read < reads_total
  let round = floor(read/per_round)
  let row = read_rows[read - per_round*round]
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

* wrong reads as the bench top counted them; an unfinished run counts every read of a missing round
.include decode.inc
let wrong_reads = counted + per_round*(retention_rounds - reads) + 1024*(1 - done)
print wrong_reads

meas tran vneg_low min v(vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
