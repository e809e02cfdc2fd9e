hold-bias recovery bench
.include ../circuits/column_wire.sp
.include vref_table.inc
.param tclk = 5n
.param tenter = 20n
.param tstress = 100n
.param trecover = 4u
.param bit2 = {floor(hb_code/4)}
.param bit1 = {floor(hb_code/2) - 2*floor(hb_code/4)}
.param bit0 = {hb_code - 2*floor(hb_code/2)}
.csparam vdd = {vdd}
.csparam tclk = {tclk}
.csparam tenter = {tenter}
.csparam tstress = {tstress}
.csparam trecover = {trecover}

* supplies, split per block
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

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

* controller lines of a stress hold: hold opens on a rising edge and wen follows on the falling edge;
* wen drops on a falling edge and hold closes with it
VHOLD holds 0 PULSE({vdd} 0 {tenter-50p} 100p 100p {tstress+0.5*tclk-100p} 1)
VWEN wens 0 PULSE(0 {vdd} {tenter+0.5*tclk-50p} 100p 100p {tstress-100p} 1)
VDATA datas 0 0
VIDLE idles 0 0
RHOLD holds hold 1k
RWEN wens wen 1k
RDATA datas data 1k
RIDLE idles idle 1k
XBUF wen hold idle idle wen_a hold_a pdis_a sae_a vdd 0 line_buffers

* ladder and the hold-bias wire across 16 columns
XLADDER code2 code1 code0 hb vddl 0 hold_ladder
XCHB hb 0 cparasitic c=7.2f

* bitline of one column: 16 cells and the drawn wire
.subckt bitline_load WBL WWL RWL VDD VSS
X0 WWL RWL WBL VSS VDD VSS gc_cell
X1 WWL RWL WBL VSS VDD VSS gc_cell
X2 WWL RWL WBL VSS VDD VSS gc_cell
X3 WWL RWL WBL VSS VDD VSS gc_cell
X4 WWL RWL WBL VSS VDD VSS gc_cell
X5 WWL RWL WBL VSS VDD VSS gc_cell
X6 WWL RWL WBL VSS VDD VSS gc_cell
X7 WWL RWL WBL VSS VDD VSS gc_cell
X8 WWL RWL WBL VSS VDD VSS gc_cell
X9 WWL RWL WBL VSS VDD VSS gc_cell
X10 WWL RWL WBL VSS VDD VSS gc_cell
X11 WWL RWL WBL VSS VDD VSS gc_cell
X12 WWL RWL WBL VSS VDD VSS gc_cell
X13 WWL RWL WBL VSS VDD VSS gc_cell
X14 WWL RWL WBL VSS VDD VSS gc_cell
X15 WWL RWL WBL VSS VDD VSS gc_cell
XWIRE WBL VSS VSS column_wire
.ends bitline_load

* sixteen drivers on the shared hold bias
XD0 data wen_a hold_a hb wbl0 vdd 0 write_driver
XD1 data wen_a hold_a hb wbl1 vdd 0 write_driver
XD2 data wen_a hold_a hb wbl2 vdd 0 write_driver
XD3 data wen_a hold_a hb wbl3 vdd 0 write_driver
XD4 data wen_a hold_a hb wbl4 vdd 0 write_driver
XD5 data wen_a hold_a hb wbl5 vdd 0 write_driver
XD6 data wen_a hold_a hb wbl6 vdd 0 write_driver
XD7 data wen_a hold_a hb wbl7 vdd 0 write_driver
XD8 data wen_a hold_a hb wbl8 vdd 0 write_driver
XD9 data wen_a hold_a hb wbl9 vdd 0 write_driver
XD10 data wen_a hold_a hb wbl10 vdd 0 write_driver
XD11 data wen_a hold_a hb wbl11 vdd 0 write_driver
XD12 data wen_a hold_a hb wbl12 vdd 0 write_driver
XD13 data wen_a hold_a hb wbl13 vdd 0 write_driver
XD14 data wen_a hold_a hb wbl14 vdd 0 write_driver
XD15 data wen_a hold_a hb wbl15 vdd 0 write_driver

XK0 wbl0 wwl rwl vdd 0 bitline_load
XK1 wbl1 wwl rwl vdd 0 bitline_load
XK2 wbl2 wwl rwl vdd 0 bitline_load
XK3 wbl3 wwl rwl vdd 0 bitline_load
XK4 wbl4 wwl rwl vdd 0 bitline_load
XK5 wbl5 wwl rwl vdd 0 bitline_load
XK6 wbl6 wwl rwl vdd 0 bitline_load
XK7 wbl7 wwl rwl vdd 0 bitline_load
XK8 wbl8 wwl rwl vdd 0 bitline_load
XK9 wbl9 wwl rwl vdd 0 bitline_load
XK10 wbl10 wwl rwl vdd 0 bitline_load
XK11 wbl11 wwl rwl vdd 0 bitline_load
XK12 wbl12 wwl rwl vdd 0 bitline_load
XK13 wbl13 wwl rwl vdd 0 bitline_load
XK14 wbl14 wwl rwl vdd 0 bitline_load
XK15 wbl15 wwl rwl vdd 0 bitline_load

.control
set num_threads=1
save hb hold hold_a wbl0 wbl15
let tstop = tenter + tstress + trecover
* Integrate with gear here: with the trapezoidal rule, which the configuration sets, HB ended up to 2.5 mV away
* from its tap after 4 us and crossed tap - 5 mV up to 1.6 us later than with gear.
option method=gear
tran 1n $&tstop 0 10n

* the settled tap before the stress hold, and the bitlines at ground in it
let tbefore = tenter - 5n
let tgrounded = tenter + tstress
meas tran tap_v find v(hb) at=$&tbefore
meas tran wbl_stress_v find v(wbl15) at=$&tgrounded
meas tran hb_stress_v find v(hb) at=$&tgrounded
let wbl_stress_mv = 1000*wbl_stress_v
let hb_stress_shift_mv = 1000*(hb_stress_v - tap_v)
print wbl_stress_mv hb_stress_shift_mv

* HB shares its charge with the grounded bitlines when hold closes, and returns through the tap resistance
let half = vdd/2
let within5 = tap_v - 0.005
let within20 = tap_v - 0.020
meas tran hb_lowest_v min v(hb) from=$&tgrounded to=$&tstop
meas tran hold_close_s when v(hold)=$&half rise=1
meas tran hold_buffered_s when v(hold_a)=$&half rise=1
meas tran hb_within20_s when v(hb)=$&within20 rise=last
meas tran hb_within5_s when v(hb)=$&within5 rise=last
meas tran hb_end_v find v(hb) at=$&tstop
let hold_delay_ns = 1e9*(hold_buffered_s - hold_close_s)
let recovery20_us = 1e6*(hb_within20_s - hold_close_s)
let recovery5_us = 1e6*(hb_within5_s - hold_close_s)
let hb_end_error_mv = 1000*(tap_v - hb_end_v)
print tap_v hb_lowest_v hold_delay_ns recovery20_us recovery5_us hb_end_error_mv
.endc
.end
