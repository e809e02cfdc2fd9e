offset bench
.include vref_table.inc
.include read_bitline.inc

VDD vdd 0 {vdd}

* sae at 1 ns in a 10 ns cycle
VSAE sae_source 0 pulse(0 {vdd} 1n 100p 100p 2.6n 10n)
RSAE sae_source sae 1k

* rbl preset through a kit switch that opens 0.3 ns before sae and closes after it falls
VPRESET preset_source 0 pulse({vdd} 0 0.6n 100p 100p 8.1n 10n)
RPRESET preset_source preset 1k
VLEVEL level_base 0 {vref_level}
VSTEP level_source level_base pwl(0 0 9.9n 0 10n 40m 19.9n 40m 20n 0)
RLEVEL level_source level 1k
XSWITCH rbl preset level 0 sg13_lv_nmos w=0.3u l=0.13u
XBITLINE rbl 0 vdd 0 read_bitline

* vref bus: bench source through 10 kohm, the array decoupler
VVREF vref_source 0 {vref_level}
RVREF vref_source vref 10k
XDECAP vref 0 cap_cmim w=17u l=17u

XDUT sae rbl vref q vdd 0 sense_latch
CQ q 0 5f

* q starts low in every trial, so a latch that never decides reads low at both ends of the bracket
.nodeset v(q)=0

.control
set num_threads=1
let supply = 0

* bracket of vref -+ 100 mV on the preset level
* Every trial starts from the operating point and decides once, so the bisection carries no state between steps.
let reference = 0
let low = 0
let high = 0
let q_low = -1
let q_high = -1
let rbl_low = 0
let rbl_high = 0

op
let supply = v(vdd)
let reference = v(vref)
let low = reference - 0.1
let high = reference + 0.1
destroy all

alter vlevel dc = $&low
tran 20p 3.6n
meas tran rbl_first find v(rbl) at=0.95n
let rbl_low = rbl_first
let q_end = v(q)[length(v(q)) - 1]
if q_end gt (0.9 * supply)
  let q_low = 1
end
if q_end lt (0.1 * supply)
  let q_low = 0
end
destroy all

alter vlevel dc = $&high
tran 20p 3.6n
meas tran rbl_second find v(rbl) at=0.95n
let rbl_high = rbl_second
let q_end = v(q)[length(v(q)) - 1]
if q_end gt (0.9 * supply)
  let q_high = 1
end
if q_end lt (0.1 * supply)
  let q_high = 0
end
destroy all

* A latch that never decides reads the same at both ends, so the run stops here and prints no offset.
let decided = (q_low ge 0) & (q_high ge 0) & (q_low ne q_high)
if decided = 0
  echo "Error: no decision at rbl = vref -+ 100 mV, q reads $&q_low and $&q_high"
  quit 1
end

* bisection, 12 halvings to 0.05 mV
let step = 0
while step lt 12
  let middle = (low + high) / 2
  alter vlevel dc = $&middle
  tran 20p 3.6n
  meas tran rbl_step find v(rbl) at=0.95n
  let q_end = v(q)[length(v(q)) - 1]
  * A trial still between the rails 2.5 ns after SAE lies in the latch's metastable window, about
  * 0.1 mV wide at slow, so the bisection ends on it rather than reading it as either side.
  let q_middle = q_end gt (0.5 * supply)
  if (q_end gt (0.1 * supply)) & (q_end lt (0.9 * supply))
    let low = middle
    let high = middle
    let rbl_low = rbl_step
    let rbl_high = rbl_step
    let step = 12
  else
    if q_middle = q_low
      let low = middle
      let rbl_low = rbl_step
    else
      let high = middle
      let rbl_high = rbl_step
    end
  end
  destroy all
  let step = step + 1
end
let trip = (rbl_low + rbl_high) / 2
let offset = (trip - reference) * 1e3
echo "offset_mv = $&offset"

* decision time, the slower of a rising and a falling q, 20 mV either side of the trip point
* the step source lifts the level by 40 mV in the second cycle only
let below = (low + high) / 2 - 0.02
alter vlevel dc = $&below
tran 20p 24n
meas tran sae_second when v(sae)={vdd/2} rise=2
meas tran sae_third when v(sae)={vdd/2} rise=3
meas tran q_fall when v(q)={0.1*vdd} fall=1 td=10n
meas tran q_rise when v(q)={0.9*vdd} rise=1 td=20n
let fall_ns = (q_fall - sae_second) * 1e9
let rise_ns = (q_rise - sae_third) * 1e9
let decision = rise_ns
if fall_ns gt rise_ns
  let decision = fall_ns
end
echo "decision_ns = $&decision"
.endc

.end
