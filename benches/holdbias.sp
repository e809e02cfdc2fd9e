* hold bias recovery after a 16-row checkerboard write burst, ladder current and write driver timing
.param code = 5
.param wire_cap = 7.2f
.param tclk = 5n
.param tburst = 20n
.param tstress = {tburst + 16*4*tclk + 2u}
.param bit2 = {floor(code/4)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}
.csparam vdd = {vdd}
.csparam code = {code}
.csparam tclk = {tclk}
.csparam tburst = {tburst}
.csparam tstress = {tstress}

* sparse 1.3 spends about 20 cpu minutes a run refactoring this matrix at -40 C, so klu is used
.option klu

* supplies, split per block
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
VDDW vddw 0 {vdd}

* static code and word lines
VC2 code2s 0 {bit2*vdd}
VC1 code1s 0 {bit1*vdd}
VC0 code0s 0 {bit0*vdd}
RC2 code2s code2 1k
RC1 code1s code1 1k
RC0 code0s code0 1k
VWWL wwls 0 {vdd}
RWWL wwls wwl 1k
VRWL rwls 0 0
RRWL rwls rwl 1k

* burst of 16 writes, four cycles each
VHOLD holda 0 PULSE({vdd} 0 {tburst-50p} 100p 100p {3.5*tclk-100p} {4*tclk} 16)
VWEN wena 0 PULSE(0 {vdd} {tburst+0.5*tclk-50p} 100p 100p {3*tclk-100p} {4*tclk} 16)
VDEVEN devena 0 PULSE(0 {vdd} {tburst+4*tclk-50p} 100p 100p {4*tclk-100p} {8*tclk} 8)
VDODD dodd 0 PULSE(0 {vdd} {tburst-50p} 100p 100p {4*tclk-100p} {8*tclk} 8)

* stress hold after the burst, then a full-swing write of one on the even columns
VHOLDS holds holda PWL(0 0 {tstress-50p} 0 {tstress+50p} {-vdd})
VWENS wens wena PWL(0 0 {tstress+0.5*tclk-50p} 0 {tstress+0.5*tclk+50p} {vdd})
VDEVENS devens devena PWL(0 0 {tstress+100n-50p} 0 {tstress+100n+50p} {vdd})

RHOLD holds hold 1k
RWEN wens wen 1k
RDEVEN devens dataeven 1k
RDODD dodd dataodd 1k

* ladder and the hold-bias wire across 16 columns
XLADDER code2 code1 code0 hb vddl 0 hold_ladder
XCHB hb 0 cparasitic c=7.2f

* column of 16 cells with wire
.subckt column_load WBL WWL RWL RBL VDD VSS
X0 WWL RWL WBL RBL VDD VSS gc_cell
X1 WWL RWL WBL RBL VDD VSS gc_cell
X2 WWL RWL WBL RBL VDD VSS gc_cell
X3 WWL RWL WBL RBL VDD VSS gc_cell
X4 WWL RWL WBL RBL VDD VSS gc_cell
X5 WWL RWL WBL RBL VDD VSS gc_cell
X6 WWL RWL WBL RBL VDD VSS gc_cell
X7 WWL RWL WBL RBL VDD VSS gc_cell
X8 WWL RWL WBL RBL VDD VSS gc_cell
X9 WWL RWL WBL RBL VDD VSS gc_cell
X10 WWL RWL WBL RBL VDD VSS gc_cell
X11 WWL RWL WBL RBL VDD VSS gc_cell
X12 WWL RWL WBL RBL VDD VSS gc_cell
X13 WWL RWL WBL RBL VDD VSS gc_cell
X14 WWL RWL WBL RBL VDD VSS gc_cell
X15 WWL RWL WBL RBL VDD VSS gc_cell
XCW WBL VSS cparasitic c={wire_cap}
.ends column_load

* sixteen drivers on the shared hold bias
XD0 dataeven wen hold hb wbl0 vddw 0 write_driver
XD1 dataodd wen hold hb wbl1 vddw 0 write_driver
XD2 dataeven wen hold hb wbl2 vddw 0 write_driver
XD3 dataodd wen hold hb wbl3 vddw 0 write_driver
XD4 dataeven wen hold hb wbl4 vddw 0 write_driver
XD5 dataodd wen hold hb wbl5 vddw 0 write_driver
XD6 dataeven wen hold hb wbl6 vddw 0 write_driver
XD7 dataodd wen hold hb wbl7 vddw 0 write_driver
XD8 dataeven wen hold hb wbl8 vddw 0 write_driver
XD9 dataodd wen hold hb wbl9 vddw 0 write_driver
XD10 dataeven wen hold hb wbl10 vddw 0 write_driver
XD11 dataodd wen hold hb wbl11 vddw 0 write_driver
XD12 dataeven wen hold hb wbl12 vddw 0 write_driver
XD13 dataodd wen hold hb wbl13 vddw 0 write_driver
XD14 dataeven wen hold hb wbl14 vddw 0 write_driver
XD15 dataodd wen hold hb wbl15 vddw 0 write_driver

XK0 wbl0 wwl rwl 0 vdd 0 column_load
XK1 wbl1 wwl rwl 0 vdd 0 column_load
XK2 wbl2 wwl rwl 0 vdd 0 column_load
XK3 wbl3 wwl rwl 0 vdd 0 column_load
XK4 wbl4 wwl rwl 0 vdd 0 column_load
XK5 wbl5 wwl rwl 0 vdd 0 column_load
XK6 wbl6 wwl rwl 0 vdd 0 column_load
XK7 wbl7 wwl rwl 0 vdd 0 column_load
XK8 wbl8 wwl rwl 0 vdd 0 column_load
XK9 wbl9 wwl rwl 0 vdd 0 column_load
XK10 wbl10 wwl rwl 0 vdd 0 column_load
XK11 wbl11 wwl rwl 0 vdd 0 column_load
XK12 wbl12 wwl rwl 0 vdd 0 column_load
XK13 wbl13 wwl rwl 0 vdd 0 column_load
XK14 wbl14 wwl rwl 0 vdd 0 column_load
XK15 wbl15 wwl rwl 0 vdd 0 column_load

* second ladder, unloaded, for the tap resistance from a 10 nA step
XLADDERR code2 code1 code0 hbr vddr 0 hold_ladder
VDDR vddr 0 {vdd}
IR 0 hbr PWL(0 0 {tburst} 0 {tburst+1n} 10n)

.control
set num_threads=1
save hb hbr hold wen dataeven wbl0 wbl1 xladder.t0 xladder.t1 xladder.t2 xladder.t3 xladder.t4 xladder.t5 xladder.t6 xladder.t7 vddl#branch vddw#branch
let tstop = tstress + 140n
tran 1n $&tstop 0 5n

* hold bias after the burst
let tburstend = tburst + 15*4*tclk + 3.5*tclk
let tcheck = tburstend + 1u
let twindow = tburstend + 1.5u
let tquiet = tstress - 5n
meas tran tap_v find v(xladder.t$&code) at=15n
meas tran hb_check_v find v(hb) at=$&tcheck
meas tran hb_settled_v find v(hb) at=$&tquiet
meas tran hb_lowest_v min v(hb) from=$&tburst to=$&tcheck
meas tran wbl_settled_v find v(wbl1) at=$&tquiet
meas tran ladder_a avg i(vddl) from=$&twindow to=$&tquiet
meas tran driver_a avg i(vddw) from=$&twindow to=$&tquiet
let hb_error_mv = 1000*abs(hb_check_v - tap_v)
let hb_droop_mv = 1000*(tap_v - hb_lowest_v)
let ladder_ua = -1e6*ladder_a
let driver_static_na = -1e9*driver_a/16
let wbl_offset_mv = 1000*abs(wbl_settled_v - hb_settled_v)
print hb_error_mv hb_droop_mv ladder_ua driver_static_na wbl_offset_mv

* bitline drive in the first two writes
let half = vdd/2
let high90 = 0.9*tap_v
let high10 = 0.1*tap_v
let near0 = 0.02
let nearvdd = vdd - 0.02
let twrite0 = tburst
let twrite1 = tburst + 4*tclk
meas tran wbl_fall_s trig v(wbl0) val=$&high90 fall=1 td=$&twrite0 targ v(wbl0) val=$&high10 fall=1 td=$&twrite0
meas tran wbl_fall_settle_s trig v(wen) val=$&half rise=1 targ v(wbl0) val=$&near0 fall=1 td=$&twrite0
meas tran wbl_rise_settle_s trig v(wen) val=$&half rise=2 targ v(wbl0) val=$&nearvdd rise=1 td=$&twrite1
let wbl_fall_ns = 1e9*wbl_fall_s
let wbl_fall_settle_ns = 1e9*wbl_fall_settle_s
let wbl_rise_settle_ns = 1e9*wbl_rise_settle_s
print wbl_fall_ns wbl_fall_settle_ns wbl_rise_settle_ns

* return to the hold bias after the last write
let halftap = tap_v/2
meas tran wbl_return_s trig v(hold) val=$&half rise=last targ v(wbl1) val=$&halftap rise=last
let wbl_return_ns = 1e9*wbl_return_s
print wbl_return_ns

* stress hold
let tstressend = tstress + 90n
meas tran wbl_stress_v find v(wbl0) at=$&tstressend
meas tran hb_stress_v find v(hb) at=$&tstressend
let wbl_stress_mv = 1000*wbl_stress_v
let hb_stress_shift_mv = 1000*(hb_stress_v - hb_settled_v)
print wbl_stress_mv hb_stress_shift_mv

* full-swing write of one after the stress hold
let low10 = 0.1*vdd
let high90v = 0.9*vdd
let tfull = tstress + 95n
meas tran wbl_rise_full_s trig v(wbl0) val=$&low10 rise=1 td=$&tfull targ v(wbl0) val=$&high90v rise=1 td=$&tfull
meas tran wbl_rise_full_settle_s trig v(dataeven) val=$&half rise=1 td=$&tfull targ v(wbl0) val=$&nearvdd rise=1 td=$&tfull
let wbl_rise_ns = 1e9*wbl_rise_full_s
let wbl_rise_full_settle_ns = 1e9*wbl_rise_full_settle_s
print wbl_rise_ns wbl_rise_full_settle_ns

* tap resistance
meas tran hbr_before_v find v(hbr) at=15n
meas tran hbr_after_v find v(hbr) at=$&tquiet
let tap_kohm = (hbr_after_v - hbr_before_v)/10n/1000
print tap_kohm
.endc
.end
