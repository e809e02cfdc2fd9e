access bench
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

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/access_top.vvp"] delay=1n

.control
set num_threads=1
tran 200p 470n

* the read of the one (second read) and of the zero after it (third read)
let vtrip = vdd_level/2
let qhigh = 0.9*vdd_level
let qlow = 0.1*vdd_level
meas tran t_rwl_one when v(rwl0)=vtrip rise=2
meas tran t_rwl_zero when v(rwl0)=vtrip rise=3
meas tran t_q_one when v(q0)=qhigh rise=1 td=$&t_rwl_one
meas tran t_q_zero when v(q0)=qlow fall=1 td=$&t_rwl_zero
let access_one_ns = 1e9*(t_q_one - t_rwl_one)
let access_zero_ns = 1e9*(t_q_zero - t_rwl_zero)
let access_ns = access_one_ns
if access_zero_ns gt access_one_ns
  let access_ns = access_zero_ns
end
print access_one_ns
print access_zero_ns
print access_ns

* read margins at sae against the latch's trip point, positive when the read is right
meas tran rbl_one find v(xcolumn.rbl) when v(sae_a)=vtrip rise=1 td=$&t_rwl_one
meas tran rbl_zero find v(xcolumn.rbl) when v(sae_a)=vtrip rise=1 td=$&t_rwl_zero
let margin_one_mv = 1000*(vref_cs - rbl_one) + trip_cs
let margin_zero_mv = 1000*(rbl_zero - vref_cs) - trip_cs
print margin_one_mv
print margin_zero_mv

.include decode.inc
let errors = counted + (3 - reads) + 512*(1 - done)
print errors

meas tran vref_top max v(vref) from=40n to=470n
meas tran vref_bottom min v(vref) from=40n to=470n
let vref_shift_mv = 1000*(vref_top - vref_cs)
if vref_cs - vref_bottom > vref_top - vref_cs
  let vref_shift_mv = 1000*(vref_cs - vref_bottom)
end
print vref_shift_mv
.endc
.end
