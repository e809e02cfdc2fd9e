* read margins of the two victims at sae against the latch's trip point, positive when the read is right
* The deck gives vdd_level, vref_cs and trip_cs, the nodes rwl14, rwl2 and sae_a, and xcolumn.rbl.
let vtrip = vdd_level/2
meas tran t_rwl_zero when v(rwl14)=vtrip rise=1
meas tran t_rwl_one when v(rwl2)=vtrip rise=1
meas tran rbl_zero find v(xcolumn.rbl) when v(sae_a)=vtrip rise=1 td=$&t_rwl_zero
meas tran rbl_one find v(xcolumn.rbl) when v(sae_a)=vtrip rise=1 td=$&t_rwl_one
let margin_zero_mv = 1000*(rbl_zero - vref_cs) - trip_cs
let margin_one_mv = 1000*(vref_cs - rbl_one) + trip_cs
* the smaller of the two, left undefined when either read is missing
let margin_mv = margin_zero_mv - (margin_zero_mv - margin_one_mv)*(margin_one_mv lt margin_zero_mv)
print margin_zero_mv
print margin_one_mv
print margin_mv
