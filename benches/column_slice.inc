* one column of the array with its row drivers, negative rail, ladder and reference decoupler
* the other columns are their word line load (wire plus 15 cell gates)
* Their latches are left out. Each latch holds its reference on its own sampled capacitor, so the
* other latches move this one's trip point by 0.5 to 2.3 mV (trip bench, others_shift_mv).
xboost boost vneg vdd 0 wwl_boost
xbuf wen hold pdis sae wen_a hold_a pdis_a sae_a vdd 0 line_buffers
xladder hb2 hb1 hb0 hb vdd 0 hold_ladder
xsaeload sae_a vdd 0 sae_load
xcref vref 0 cap_cmim w=17u l=17u

xwwl0 wwl_sel0 vneg wwl0 vdd 0 wwl_driver
xrwl0 rwl_sel0 rwl0 vdd 0 rwl_driver
xwwl1 wwl_sel1 vneg wwl1 vdd 0 wwl_driver
xrwl1 rwl_sel1 rwl1 vdd 0 rwl_driver
xwwl2 wwl_sel2 vneg wwl2 vdd 0 wwl_driver
xrwl2 rwl_sel2 rwl2 vdd 0 rwl_driver
xwwl3 wwl_sel3 vneg wwl3 vdd 0 wwl_driver
xrwl3 rwl_sel3 rwl3 vdd 0 rwl_driver
xwwl4 wwl_sel4 vneg wwl4 vdd 0 wwl_driver
xrwl4 rwl_sel4 rwl4 vdd 0 rwl_driver
xwwl5 wwl_sel5 vneg wwl5 vdd 0 wwl_driver
xrwl5 rwl_sel5 rwl5 vdd 0 rwl_driver
xwwl6 wwl_sel6 vneg wwl6 vdd 0 wwl_driver
xrwl6 rwl_sel6 rwl6 vdd 0 rwl_driver
xwwl7 wwl_sel7 vneg wwl7 vdd 0 wwl_driver
xrwl7 rwl_sel7 rwl7 vdd 0 rwl_driver
xwwl8 wwl_sel8 vneg wwl8 vdd 0 wwl_driver
xrwl8 rwl_sel8 rwl8 vdd 0 rwl_driver
xwwl9 wwl_sel9 vneg wwl9 vdd 0 wwl_driver
xrwl9 rwl_sel9 rwl9 vdd 0 rwl_driver
xwwl10 wwl_sel10 vneg wwl10 vdd 0 wwl_driver
xrwl10 rwl_sel10 rwl10 vdd 0 rwl_driver
xwwl11 wwl_sel11 vneg wwl11 vdd 0 wwl_driver
xrwl11 rwl_sel11 rwl11 vdd 0 rwl_driver
xwwl12 wwl_sel12 vneg wwl12 vdd 0 wwl_driver
xrwl12 rwl_sel12 rwl12 vdd 0 rwl_driver
xwwl13 wwl_sel13 vneg wwl13 vdd 0 wwl_driver
xrwl13 rwl_sel13 rwl13 vdd 0 rwl_driver
xwwl14 wwl_sel14 vneg wwl14 vdd 0 wwl_driver
xrwl14 rwl_sel14 rwl14 vdd 0 rwl_driver
xwwl15 wwl_sel15 vneg wwl15 vdd 0 wwl_driver
xrwl15 rwl_sel15 rwl15 vdd 0 rwl_driver

xwirew0 wwl0 0 cparasitic c=22f
xwirer0 rwl0 0 cparasitic c=15f
xwirew1 wwl1 0 cparasitic c=22f
xwirer1 rwl1 0 cparasitic c=15f
xwirew2 wwl2 0 cparasitic c=22f
xwirer2 rwl2 0 cparasitic c=15f
xwirew3 wwl3 0 cparasitic c=22f
xwirer3 rwl3 0 cparasitic c=15f
xwirew4 wwl4 0 cparasitic c=22f
xwirer4 rwl4 0 cparasitic c=15f
xwirew5 wwl5 0 cparasitic c=22f
xwirer5 rwl5 0 cparasitic c=15f
xwirew6 wwl6 0 cparasitic c=22f
xwirer6 rwl6 0 cparasitic c=15f
xwirew7 wwl7 0 cparasitic c=22f
xwirer7 rwl7 0 cparasitic c=15f
xwirew8 wwl8 0 cparasitic c=22f
xwirer8 rwl8 0 cparasitic c=15f
xwirew9 wwl9 0 cparasitic c=22f
xwirer9 rwl9 0 cparasitic c=15f
xwirew10 wwl10 0 cparasitic c=22f
xwirer10 rwl10 0 cparasitic c=15f
xwirew11 wwl11 0 cparasitic c=22f
xwirer11 rwl11 0 cparasitic c=15f
xwirew12 wwl12 0 cparasitic c=22f
xwirer12 rwl12 0 cparasitic c=15f
xwirew13 wwl13 0 cparasitic c=22f
xwirer13 rwl13 0 cparasitic c=15f
xwirew14 wwl14 0 cparasitic c=22f
xwirer14 rwl14 0 cparasitic c=15f
xwirew15 wwl15 0 cparasitic c=22f
xwirer15 rwl15 0 cparasitic c=15f

xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wdata0 wen_a hold_a hb pdis_a sae_a vref q0 vdd 0 column

* the bench tops compare column 0 only; the other latch inputs are tied low
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 0 1k
rq5 q5 0 1k
rq6 q6 0 1k
rq7 q7 0 1k
rq8 q8 0 1k
rq9 q9 0 1k
rq10 q10 0 1k
rq11 q11 0 1k
rq12 q12 0 1k
rq13 q13 0 1k
rq14 q14 0 1k
rq15 q15 0 1k

* sense-enable gates of the 15 latches that the slice leaves out, so that SAE_A rises as late as in the macro
* Each device is one latch's gate on SAE written 15 times, with its drain and source on the rail of its source.
.subckt sae_load SAE VDD VSS
XD1N VSS SAE VSS VSS sg13_lv_nmos w=0.6u l=0.13u m=15
XD1P VDD SAE VDD VDD sg13_lv_pmos w=0.3u l=0.5u m=15
XG1N VSS SAE VSS VSS sg13_lv_nmos w=2u l=0.13u m=15
XG1P VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u m=15
XH1P VDD SAE VDD VDD sg13_lv_pmos w=1u l=0.13u m=15
XH1N VSS SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=15
XP5 VDD SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=15
XP6 VDD SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=15
XEQ VDD SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u m=15
.ends sae_load
