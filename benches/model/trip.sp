model trip bench
.include ../macro_env.inc
.include ../vref_table.inc
.csparam vdd_level={vdd}

* rbl steps by this much between the two reads of a delay trial
.param step=0

* the column at rest, every cell holding a one, predischarge off so that the preset holds rbl
rwsel0 wwl_sel0 0 1k
rrsel0 rwl_sel0 0 1k
rwsel1 wwl_sel1 0 1k
rrsel1 rwl_sel1 0 1k
rwsel2 wwl_sel2 0 1k
rrsel2 rwl_sel2 0 1k
rwsel3 wwl_sel3 0 1k
rrsel3 rwl_sel3 0 1k
rwsel4 wwl_sel4 0 1k
rrsel4 rwl_sel4 0 1k
rwsel5 wwl_sel5 0 1k
rrsel5 rwl_sel5 0 1k
rwsel6 wwl_sel6 0 1k
rrsel6 rwl_sel6 0 1k
rwsel7 wwl_sel7 0 1k
rrsel7 rwl_sel7 0 1k
rwsel8 wwl_sel8 0 1k
rrsel8 rwl_sel8 0 1k
rwsel9 wwl_sel9 0 1k
rrsel9 rwl_sel9 0 1k
rwsel10 wwl_sel10 0 1k
rrsel10 rwl_sel10 0 1k
rwsel11 wwl_sel11 0 1k
rrsel11 rwl_sel11 0 1k
rwsel12 wwl_sel12 0 1k
rrsel12 rwl_sel12 0 1k
rwsel13 wwl_sel13 0 1k
rrsel13 rwl_sel13 0 1k
rwsel14 wwl_sel14 0 1k
rrsel14 rwl_sel14 0 1k
rwsel15 wwl_sel15 0 1k
rrsel15 rwl_sel15 0 1k
rboost boost 0 1k
rwen wen 0 1k
vhold hold_s 0 dc {vdd}
rhold hold_s hold 1k
rpdis pdis 0 1k
rdata wdata0 0 1k
.ic v(sn0)={0.9*vdd} v(sn1)={0.9*vdd} v(sn2)={0.9*vdd} v(sn3)={0.9*vdd} v(sn4)={0.9*vdd} v(sn5)={0.9*vdd}
+ v(sn6)={0.9*vdd} v(sn7)={0.9*vdd} v(sn8)={0.9*vdd} v(sn9)={0.9*vdd} v(sn10)={0.9*vdd} v(sn11)={0.9*vdd}
+ v(sn12)={0.9*vdd} v(sn13)={0.9*vdd} v(sn14)={0.9*vdd} v(sn15)={0.9*vdd}
.nodeset v(q0)=0

* two reads 20 ns apart through the line buffers; the second one decides
vsae sae_s 0 pulse(0 {vdd} 3n 100p 100p 4.9n 20n)
rsae sae_s sae 1k

* rbl preset through a kit switch that opens 0.5 ns before sae and closes 1 ns after it falls
vpreset preset_s 0 pulse({vdd} 0 2.5n 100p 100p 6.4n 20n)
rpreset preset_s preset 1k
vlevel level_base 0 dc 0
vstep level_s level_base pwl(0 0 9.9n 0 10n {step})
rlevel level_s level 1k
xswitch rbl preset level 0 sg13_lv_nmos w=0.3u l=0.13u

.control
set num_threads=1
let reference = 0
let low = 0
let high = 0
let middle = 0
let rbl_low = 0
let rbl_high = 0
let q_low = 0
let q_high = 0
let q_end = 0
let width = 0
let decided = 0

op
let reference = v(vref)
destroy all

* bracket of vref -+ 15 mV, widened three times over while both ends decide alike
let width = 0.015
let decided = 0
while (decided eq 0) & (width lt 0.5)
  let low = reference - width
  let high = reference + width
  alter vlevel dc = $&low
  tran 100p 25.6n
  meas tran rbl_bracket_low find v(rbl) at=22.95n
  let rbl_low = rbl_bracket_low
  let q_low = v(q0)[length(v(q0)) - 1] gt (0.5 * vdd_level)
  destroy all
  alter vlevel dc = $&high
  tran 100p 25.6n
  meas tran rbl_bracket_high find v(rbl) at=22.95n
  let rbl_high = rbl_bracket_high
  let q_high = v(q0)[length(v(q0)) - 1] gt (0.5 * vdd_level)
  destroy all
  let decided = q_low ne q_high
  let width = width * 3
end
if decided eq 0
  echo "Error: no decision at rbl = vref -+ 135 mV"
  quit 1
end

* bisection to 0.25 mV, ended by a trial in the metastable window
while (high - low) gt 0.00025
  let middle = (low + high) / 2
  alter vlevel dc = $&middle
  tran 100p 25.6n
  meas tran rbl_trial find v(rbl) at=22.95n
  let q_end = v(q0)[length(v(q0)) - 1]
  if (q_end gt (0.1 * vdd_level)) & (q_end lt (0.9 * vdd_level))
    let low = middle
    let high = middle
    let rbl_low = rbl_trial
    let rbl_high = rbl_trial
  else
    if (q_end gt (0.5 * vdd_level)) eq q_low
      let low = middle
      let rbl_low = rbl_trial
    else
      let high = middle
      let rbl_high = rbl_trial
    end
  end
  destroy all
end
let trip_mv = ((rbl_low + rbl_high) / 2 - reference) * 1e3
let vref_v = reference
echo "trip_mv = $&trip_mv"
echo "vref_v = $&vref_v"

* decision from the second sae, the slower of a falling q (rbl 20 mV above) and a rising q (20 mV below)
let centre = (low + high) / 2
alterparam step = 0.04
reset
let below = centre - 0.02
alter vlevel dc = $&below
tran 100p 25.6n
meas tran sae_fall_case when v(sae_a)={vdd/2} rise=2
meas tran q_fall when v(q0)={0.1*vdd} fall=1 td=20n
let fall_ns = (q_fall - sae_fall_case) * 1e9
destroy all
alterparam step = -0.04
reset
let above = centre + 0.02
alter vlevel dc = $&above
tran 100p 25.6n
meas tran sae_rise_case when v(sae_a)={vdd/2} rise=2
meas tran q_rise when v(q0)={0.9*vdd} rise=1 td=20n
let rise_ns = (q_rise - sae_rise_case) * 1e9
let decision_ns = rise_ns
if fall_ns gt rise_ns
  let decision_ns = fall_ns
end
echo "decision_ns = $&decision_ns"
.endc
.end
