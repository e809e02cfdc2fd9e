retention bench: hold time until the read margin of one column falls below six times the 10 mV offset limit
.include ../circuits/column.sp
.include column_slice.inc
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.csparam vdd_level={vdd}

* clock in bursts: 71 edges for reset and the writes, then 17 for each read pair after its hold
vclk0 clk_s clk_n0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n 71)
vclk1 clk_n0 clk_n1 pulse(0 {vdd} 1362.5n 100p 100p 2.4n 5n 17)
vclk2 clk_n1 clk_n2 pulse(0 {vdd} 3362.5n 100p 100p 2.4n 5n 17)
vclk3 clk_n2 clk_n3 pulse(0 {vdd} 10362.5n 100p 100p 2.4n 5n 17)
vclk4 clk_n3 clk_n4 pulse(0 {vdd} 30362.5n 100p 100p 2.4n 5n 17)
vclk5 clk_n4 clk_n5 pulse(0 {vdd} 100362.5n 100p 100p 2.4n 5n 17)
vclk6 clk_n5 clk_n6 pulse(0 {vdd} 300362.5n 100p 100p 2.4n 5n 17)
vclk7 clk_n6 clk_n7 pulse(0 {vdd} 1000362.5n 100p 100p 2.4n 5n 17)
vclk8 clk_n7 0 pulse(0 {vdd} 3000362.5n 100p 100p 2.4n 5n 17)
rclk clk_s clk 1k
cclk clk 0 5f
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/retention_top.vvp"] delay=1n

.control
set num_threads=1
tran 1n 3000512.5n 0 1u

* read margin at each sense enable, hold counted from the end of the last write
let vtrip = vdd_level/2
meas tran t_write_end when v(wwl15)=vtrip rise=1
meas tran t_sae_zero0 when v(sae_a)=vtrip rise=1
meas tran t_sae_one0 when v(sae_a)=vtrip rise=2
meas tran rbl_zero0 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=1
meas tran ref_zero0 find v(vref) when v(sae_a)=vtrip rise=1
meas tran rbl_one0 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=2
meas tran ref_one0 find v(vref) when v(sae_a)=vtrip rise=2
let hold_us_0 = 1e6*(t_sae_zero0 - t_write_end)
let margin_zero_mv_0 = 1000*(rbl_zero0 - ref_zero0)
let margin_one_mv_0 = 1000*(ref_one0 - rbl_one0)
print hold_us_0
print margin_zero_mv_0
print margin_one_mv_0
meas tran t_sae_zero1 when v(sae_a)=vtrip rise=3
meas tran t_sae_one1 when v(sae_a)=vtrip rise=4
meas tran rbl_zero1 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=3
meas tran ref_zero1 find v(vref) when v(sae_a)=vtrip rise=3
meas tran rbl_one1 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=4
meas tran ref_one1 find v(vref) when v(sae_a)=vtrip rise=4
let hold_us_1 = 1e6*(t_sae_zero1 - t_write_end)
let margin_zero_mv_1 = 1000*(rbl_zero1 - ref_zero1)
let margin_one_mv_1 = 1000*(ref_one1 - rbl_one1)
print hold_us_1
print margin_zero_mv_1
print margin_one_mv_1
meas tran t_sae_zero2 when v(sae_a)=vtrip rise=5
meas tran t_sae_one2 when v(sae_a)=vtrip rise=6
meas tran rbl_zero2 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=5
meas tran ref_zero2 find v(vref) when v(sae_a)=vtrip rise=5
meas tran rbl_one2 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=6
meas tran ref_one2 find v(vref) when v(sae_a)=vtrip rise=6
let hold_us_2 = 1e6*(t_sae_zero2 - t_write_end)
let margin_zero_mv_2 = 1000*(rbl_zero2 - ref_zero2)
let margin_one_mv_2 = 1000*(ref_one2 - rbl_one2)
print hold_us_2
print margin_zero_mv_2
print margin_one_mv_2
meas tran t_sae_zero3 when v(sae_a)=vtrip rise=7
meas tran t_sae_one3 when v(sae_a)=vtrip rise=8
meas tran rbl_zero3 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=7
meas tran ref_zero3 find v(vref) when v(sae_a)=vtrip rise=7
meas tran rbl_one3 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=8
meas tran ref_one3 find v(vref) when v(sae_a)=vtrip rise=8
let hold_us_3 = 1e6*(t_sae_zero3 - t_write_end)
let margin_zero_mv_3 = 1000*(rbl_zero3 - ref_zero3)
let margin_one_mv_3 = 1000*(ref_one3 - rbl_one3)
print hold_us_3
print margin_zero_mv_3
print margin_one_mv_3
meas tran t_sae_zero4 when v(sae_a)=vtrip rise=9
meas tran t_sae_one4 when v(sae_a)=vtrip rise=10
meas tran rbl_zero4 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=9
meas tran ref_zero4 find v(vref) when v(sae_a)=vtrip rise=9
meas tran rbl_one4 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=10
meas tran ref_one4 find v(vref) when v(sae_a)=vtrip rise=10
let hold_us_4 = 1e6*(t_sae_zero4 - t_write_end)
let margin_zero_mv_4 = 1000*(rbl_zero4 - ref_zero4)
let margin_one_mv_4 = 1000*(ref_one4 - rbl_one4)
print hold_us_4
print margin_zero_mv_4
print margin_one_mv_4
meas tran t_sae_zero5 when v(sae_a)=vtrip rise=11
meas tran t_sae_one5 when v(sae_a)=vtrip rise=12
meas tran rbl_zero5 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=11
meas tran ref_zero5 find v(vref) when v(sae_a)=vtrip rise=11
meas tran rbl_one5 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=12
meas tran ref_one5 find v(vref) when v(sae_a)=vtrip rise=12
let hold_us_5 = 1e6*(t_sae_zero5 - t_write_end)
let margin_zero_mv_5 = 1000*(rbl_zero5 - ref_zero5)
let margin_one_mv_5 = 1000*(ref_one5 - rbl_one5)
print hold_us_5
print margin_zero_mv_5
print margin_one_mv_5
meas tran t_sae_zero6 when v(sae_a)=vtrip rise=13
meas tran t_sae_one6 when v(sae_a)=vtrip rise=14
meas tran rbl_zero6 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=13
meas tran ref_zero6 find v(vref) when v(sae_a)=vtrip rise=13
meas tran rbl_one6 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=14
meas tran ref_one6 find v(vref) when v(sae_a)=vtrip rise=14
let hold_us_6 = 1e6*(t_sae_zero6 - t_write_end)
let margin_zero_mv_6 = 1000*(rbl_zero6 - ref_zero6)
let margin_one_mv_6 = 1000*(ref_one6 - rbl_one6)
print hold_us_6
print margin_zero_mv_6
print margin_one_mv_6
meas tran t_sae_zero7 when v(sae_a)=vtrip rise=15
meas tran t_sae_one7 when v(sae_a)=vtrip rise=16
meas tran rbl_zero7 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=15
meas tran ref_zero7 find v(vref) when v(sae_a)=vtrip rise=15
meas tran rbl_one7 find v(xcolumn.rbl) when v(sae_a)=vtrip rise=16
meas tran ref_one7 find v(vref) when v(sae_a)=vtrip rise=16
let hold_us_7 = 1e6*(t_sae_zero7 - t_write_end)
let margin_zero_mv_7 = 1000*(rbl_zero7 - ref_zero7)
let margin_one_mv_7 = 1000*(ref_one7 - rbl_one7)
print hold_us_7
print margin_zero_mv_7
print margin_one_mv_7

.include decode.inc
let errors = counted + (16 - reads) + 512*(1 - done)
print errors

meas tran vneg_low min v(vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
.endc
.end
