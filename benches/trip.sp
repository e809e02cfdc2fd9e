trip bench
.include ../circuits/column.sp
.include vref_table.inc
.include read_bitline.inc

* backgrounds of the other 15 latches (0 ones, 1 zeros, 2 alternating), idle when fire is 0
.param background=0 fire=1

* the fourth case, the others idle, gives the shift that they cause; make trip runs it, CI does not
.param idle_case=0
.csparam idle_cs={idle_case}
.param zero_level={vref_level + 0.3}

VDD vdd 0 {vdd}

* two reads 20 ns apart, sae at 3 ns and 23 ns; the second one decides
VSAE sae_source 0 pulse(0 {vdd} 3n 100p 100p 4.9n 20n)
RSAE sae_source sae 1k
VSAEOTHERS sae_others_source 0 pulse(0 {vdd*fire} 3n 100p 100p 4.9n 20n)
RSAEOTHERS sae_others_source sae_others 1k

* every rbl preset through a kit switch that opens 0.5 ns before sae and closes 1 ns after it falls
VPRESET preset_source 0 pulse({vdd} 0 2.5n 100p 100p 6.4n 20n)
RPRESET preset_source preset 1k

* reference bus: bench source through 10 kohm and the array decoupler
VVREF vref_source 0 {vref_level}
RVREF vref_source vref 10k
XCREF vref 0 cap_cmim w=17u l=17u

* victim: the column as the macro benches simulate it, with every word line low
* The switch reaches the column's inner rbl by its flattened name, so that the column keeps the ports and
* the netlist of the macro benches. A renamed rbl leaves the switch on a net of its own, and the bracket
* then finds no decision and stops the run.
* The write word lines are low, so that every storage node sits at HB through its write device. With the
* storage nodes floating, a trial at sf stopped with a time step too small.
VHB hb_source 0 {(0.6 + 0.05*hb_code)*vdd}
RHB hb_source hb 1k
VLEVEL0 level_source0 0 {vref_level}
RLEVEL0 level_source0 level0 1k
XSWITCH0 xvictim.rbl preset level0 0 sg13_lv_nmos w=0.3u l=0.13u
XVICTIM 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 vdd hb 0 sae vref q0 vdd 0 column
CQ0 q0 0 5f
.nodeset v(q0)=0

* other latches
VLEVEL1 level_source1 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL1 level_source1 level1 1k
XSWITCH1 rbl1 preset level1 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE1 rbl1 0 vdd 0 read_bitline
XLATCH1 sae_others rbl1 vref q1 vdd 0 sense_latch
CQ1 q1 0 5f
VLEVEL2 level_source2 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL2 level_source2 level2 1k
XSWITCH2 rbl2 preset level2 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE2 rbl2 0 vdd 0 read_bitline
XLATCH2 sae_others rbl2 vref q2 vdd 0 sense_latch
CQ2 q2 0 5f
VLEVEL3 level_source3 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL3 level_source3 level3 1k
XSWITCH3 rbl3 preset level3 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE3 rbl3 0 vdd 0 read_bitline
XLATCH3 sae_others rbl3 vref q3 vdd 0 sense_latch
CQ3 q3 0 5f
VLEVEL4 level_source4 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL4 level_source4 level4 1k
XSWITCH4 rbl4 preset level4 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE4 rbl4 0 vdd 0 read_bitline
XLATCH4 sae_others rbl4 vref q4 vdd 0 sense_latch
CQ4 q4 0 5f
VLEVEL5 level_source5 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL5 level_source5 level5 1k
XSWITCH5 rbl5 preset level5 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE5 rbl5 0 vdd 0 read_bitline
XLATCH5 sae_others rbl5 vref q5 vdd 0 sense_latch
CQ5 q5 0 5f
VLEVEL6 level_source6 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL6 level_source6 level6 1k
XSWITCH6 rbl6 preset level6 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE6 rbl6 0 vdd 0 read_bitline
XLATCH6 sae_others rbl6 vref q6 vdd 0 sense_latch
CQ6 q6 0 5f
VLEVEL7 level_source7 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL7 level_source7 level7 1k
XSWITCH7 rbl7 preset level7 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE7 rbl7 0 vdd 0 read_bitline
XLATCH7 sae_others rbl7 vref q7 vdd 0 sense_latch
CQ7 q7 0 5f
VLEVEL8 level_source8 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL8 level_source8 level8 1k
XSWITCH8 rbl8 preset level8 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE8 rbl8 0 vdd 0 read_bitline
XLATCH8 sae_others rbl8 vref q8 vdd 0 sense_latch
CQ8 q8 0 5f
VLEVEL9 level_source9 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL9 level_source9 level9 1k
XSWITCH9 rbl9 preset level9 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE9 rbl9 0 vdd 0 read_bitline
XLATCH9 sae_others rbl9 vref q9 vdd 0 sense_latch
CQ9 q9 0 5f
VLEVEL10 level_source10 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL10 level_source10 level10 1k
XSWITCH10 rbl10 preset level10 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE10 rbl10 0 vdd 0 read_bitline
XLATCH10 sae_others rbl10 vref q10 vdd 0 sense_latch
CQ10 q10 0 5f
VLEVEL11 level_source11 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL11 level_source11 level11 1k
XSWITCH11 rbl11 preset level11 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE11 rbl11 0 vdd 0 read_bitline
XLATCH11 sae_others rbl11 vref q11 vdd 0 sense_latch
CQ11 q11 0 5f
VLEVEL12 level_source12 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL12 level_source12 level12 1k
XSWITCH12 rbl12 preset level12 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE12 rbl12 0 vdd 0 read_bitline
XLATCH12 sae_others rbl12 vref q12 vdd 0 sense_latch
CQ12 q12 0 5f
VLEVEL13 level_source13 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL13 level_source13 level13 1k
XSWITCH13 rbl13 preset level13 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE13 rbl13 0 vdd 0 read_bitline
XLATCH13 sae_others rbl13 vref q13 vdd 0 sense_latch
CQ13 q13 0 5f
VLEVEL14 level_source14 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : 0)}
RLEVEL14 level_source14 level14 1k
XSWITCH14 rbl14 preset level14 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE14 rbl14 0 vdd 0 read_bitline
XLATCH14 sae_others rbl14 vref q14 vdd 0 sense_latch
CQ14 q14 0 5f
VLEVEL15 level_source15 0 {background < 0.5 ? 0 : (background < 1.5 ? zero_level : zero_level)}
RLEVEL15 level_source15 level15 1k
XSWITCH15 rbl15 preset level15 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE15 rbl15 0 vdd 0 read_bitline
XLATCH15 sae_others rbl15 vref q15 vdd 0 sense_latch
CQ15 q15 0 5f

.control
set num_threads=1
let supply = 0
let reference = 0
let low = 0
let high = 0
let rbl_low = 0
let rbl_high = 0
let q_low = 0
let q_high = 0
let q_end = 0
let middle = 0
let step = 0
let trip = 0
let background = 0
let fire = 1

op
let supply = v(vdd)
let reference = v(vref)
destroy all

* one bisection for each background, then with the others idle
* Each trial runs both reads from the operating point, so the first read leaves the reference network
* as a read 20 ns earlier would, and the bisection carries no state between trials.
let trip_ones = 0
let trip_zeros = 0
let trip_alternating = 0
let trip_idle = 0
let cases = 3 + idle_cs
let case = 0
while case lt cases
  let background = case
  let fire = 1
  if case eq 3
    let background = 0
    let fire = 0
  end
  alterparam background = $&background
  alterparam fire = $&fire
  reset
  * Integrate with gear, set again after each reset, which restores the configuration's trapezoidal rule: at fast
  * that rule put the trip point at 7.47 mV and gear at 6.00 mV, against 5.5 mV with either at reltol 1e-4, and
  * trip_table.inc comes from gear.
  option method=gear

  * bracket of vref -+ 15 mV on rbl
  * The switch injects charge as it opens, so rbl settles about 8 mV below the preset level. The first end
  * allows for that, and the second is placed with the injection that the first one measures.
  let low = reference - 0.015 + 0.008
  alter vlevel0 dc = $&low
  tran 100p 25.6n
  meas tran rbl_bracket_low find v(xvictim.rbl) at=22.95n
  let rbl_low = rbl_bracket_low
  let q_low = v(q0)[length(v(q0)) - 1] gt (0.5 * supply)
  destroy all
  let high = reference + 0.015 + (low - rbl_low)
  alter vlevel0 dc = $&high
  tran 100p 25.6n
  meas tran rbl_bracket_high find v(xvictim.rbl) at=22.95n
  let rbl_high = rbl_bracket_high
  let q_high = v(q0)[length(v(q0)) - 1] gt (0.5 * supply)
  destroy all
  if q_low eq q_high
    echo "Error: no decision at rbl = vref -+ 15 mV in case $&case"
    quit 1
  end

  * bisection, 7 halvings to 0.2 mV
  let step = 0
  while step lt 7
    let middle = (low + high) / 2
    alter vlevel0 dc = $&middle
    tran 100p 25.6n
    meas tran rbl_trial find v(xvictim.rbl) at=22.95n
    let q_end = v(q0)[length(v(q0)) - 1]
    * a trial still between the rails is in the metastable window and ends the bisection, as in the offset bench
    if (q_end gt (0.1 * supply)) & (q_end lt (0.9 * supply))
      let low = middle
      let high = middle
      let rbl_low = rbl_trial
      let rbl_high = rbl_trial
      let step = 7
    else
      if (q_end gt (0.5 * supply)) eq q_low
        let low = middle
        let rbl_low = rbl_trial
      else
        let high = middle
        let rbl_high = rbl_trial
      end
    end
    destroy all
    let step = step + 1
  end

  let trip = ((rbl_low + rbl_high) / 2 - reference) * 1e3
  echo "case $&case: boundary at $&trip mV"
  if case eq 0
    let trip_ones = trip
  end
  if case eq 1
    let trip_zeros = trip
  end
  if case eq 2
    let trip_alternating = trip
  end
  if case eq 3
    let trip_idle = trip
  end
  let case = case + 1
end

* worst background, and the shift that the other latches cause
let trip_worst = trip_ones
if abs(trip_zeros) gt abs(trip_worst)
  let trip_worst = trip_zeros
end
if abs(trip_alternating) gt abs(trip_worst)
  let trip_worst = trip_alternating
end
echo "trip_ones_mv = $&trip_ones"
echo "trip_zeros_mv = $&trip_zeros"
echo "trip_alternating_mv = $&trip_alternating"
if cases gt 3
  let shift = trip_ones - trip_idle
  if abs(trip_zeros - trip_idle) gt abs(shift)
    let shift = trip_zeros - trip_idle
  end
  if abs(trip_alternating - trip_idle) gt abs(shift)
    let shift = trip_alternating - trip_idle
  end
  echo "trip_idle_mv = $&trip_idle"
  echo "others_shift_mv = $&shift"
end
echo "trip_mv = $&trip_worst"
.endc

.end
