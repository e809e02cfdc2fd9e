* sense latch input offset by bisection on vref, and decision time at 20 mV past the trip point

VDD vdd 0 {vdd}
VSS vss 0 0

* sae pulses every 2.5 ns from 0.3 ns
VSAE sae_source vss pulse(0 {vdd} 0.3n 100p 100p 1.5n 2.5n)
RSAE sae_source sae 1k

* rbl at 0.15 V, 300 mV up for the first pulse, 20 mV up, down and up from the third
* The first pulse leaves q low before every decision, because the sr state moves the trip point by about 1 mV.
VRBL rbl_level vss 0.15
VSTEP rbl_source rbl_level pwl(0 300m 2.55n 300m 2.65n 0 5.05n 0 5.15n 20m 7.55n 20m 7.65n -20m 10.05n -20m 10.15n 20m)
RRBL rbl_source rbl 1k
* 15.6 fF, the latch input and the predischarge drain make the 20 fF of rbl
CRBL rbl vss 15.6f
VPDIS pdis_source vss 0
RPDIS pdis_source pdis 1k
XPDIS pdis rbl vdd vss rbl_predischarge

* vref and the array decoupler of 16 x 20 fF
VVREF vref_source vss 0.15
RVREF vref_source vref 10k
XDECAP vref vss cap_cmim w=14.6u l=14.6u

XDUT sae rbl vref q vdd vss sense_latch
CQ q vss 5f

.control
set num_threads=1

* bracket of rbl -+ 100 mV
* Each step starts from a fresh operating point, its first pulse sets q low and its second decides.
let rbl_level = 0.15
let low = rbl_level - 0.1
let high = rbl_level + 0.1
let q_low = -1
let q_high = -1
let supply = 0

alter vvref dc = $&low
tran 10p 4.8n
let supply = v(vdd)[0]
let q_end = v(q)[length(v(q)) - 1]
if q_end > 0.9 * supply
  let q_low = 1
end
if q_end < 0.1 * supply
  let q_low = 0
end
destroy all

alter vvref dc = $&high
tran 10p 4.8n
let q_end = v(q)[length(v(q)) - 1]
if q_end > 0.9 * supply
  let q_high = 1
end
if q_end < 0.1 * supply
  let q_high = 0
end
destroy all

* A latch that never decides reads the same at both ends, so the run stops here and prints no offset.
let decided = (q_low ge 0) & (q_high ge 0) & (q_low ne q_high)
if decided = 0
  echo "Error: no decision at vref = rbl -+ 100 mV, q reads $&q_low and $&q_high"
  quit 1
end

* bisection, 12 halvings to 0.05 mV
let step = 0
while step < 12
  let middle = (low + high) / 2
  alter vvref dc = $&middle
  tran 10p 4.8n
  let q_middle = 0
  if v(q)[length(v(q)) - 1] > 0.5 * supply
    let q_middle = 1
  end
  if q_middle = q_low
    let low = middle
  else
    let high = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2
let offset = (trip - rbl_level) * 1e3
echo "offset_mv = $&offset"

* decision time, the slower of a rising and a falling q
alter vvref dc = $&trip
tran 10p 12.6n
meas tran sae_fourth when v(sae)={vdd/2} rise=4
meas tran sae_fifth when v(sae)={vdd/2} rise=5
meas tran q_rise when v(q)={0.9*vdd} rise=1 td=7.6n
meas tran q_fall when v(q)={0.1*vdd} fall=1 td=7.6n
let rise_delay = q_rise - sae_fourth
if q_rise > sae_fifth
  let rise_delay = q_rise - sae_fifth
end
let fall_delay = q_fall - sae_fourth
if q_fall > sae_fifth
  let fall_delay = q_fall - sae_fifth
end
let decision = rise_delay * 1e9
if fall_delay > rise_delay
  let decision = fall_delay * 1e9
end
echo "decision_ns = $&decision"
.endc

.end
