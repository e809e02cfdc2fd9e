model read bench
.include ../macro_env.inc
.include ../vref_table.inc
.csparam vdd_level={vdd}

* storage-node levels of the 16 rows, one read each
.param level0=0 level1=0 level2=0 level3=0 level4=0 level5=0 level6=0 level7=0
.param level8=0 level9=0 level10=0 level11=0 level12=0 level13=0 level14=0 level15=0
.ic v(sn0)={level0} v(sn1)={level1} v(sn2)={level2} v(sn3)={level3} v(sn4)={level4} v(sn5)={level5}
+ v(sn6)={level6} v(sn7)={level7} v(sn8)={level8} v(sn9)={level9} v(sn10)={level10} v(sn11)={level11}
+ v(sn12)={level12} v(sn13)={level13} v(sn14)={level14} v(sn15)={level15}
.nodeset v(q0)=0

* the writes after the reads run when writes is 1
.param writes=1
.csparam stop_time={writes > 0.5 ? 455e-9 : 330e-9}
.csparam writes_cs={writes}

* reads of rows 0 to 15 from 10 ns, 20 ns apart, in the controller's cycles: predischarge off at the
* start, rwl one cycle later, sae one cycle after that, all back at the fourth cycle
vpdis pdis_s 0 pulse({vdd} 0 10n 100p 100p 14.9n 20n 16)
rpdis pdis_s pdis 1k
vsae sae_s 0 pulse(0 {vdd} 20n 100p 100p 4.9n 20n 16)
rsae sae_s sae 1k
vrsel0 rsel0_s 0 pulse(0 {vdd} 15n 100p 100p 9.9n 1u 1)
rrsel0 rsel0_s rwl_sel0 1k
vrsel1 rsel1_s 0 pulse(0 {vdd} 35n 100p 100p 9.9n 1u 1)
rrsel1 rsel1_s rwl_sel1 1k
vrsel2 rsel2_s 0 pulse(0 {vdd} 55n 100p 100p 9.9n 1u 1)
rrsel2 rsel2_s rwl_sel2 1k
vrsel3 rsel3_s 0 pulse(0 {vdd} 75n 100p 100p 9.9n 1u 1)
rrsel3 rsel3_s rwl_sel3 1k
vrsel4 rsel4_s 0 pulse(0 {vdd} 95n 100p 100p 9.9n 1u 1)
rrsel4 rsel4_s rwl_sel4 1k
vrsel5 rsel5_s 0 pulse(0 {vdd} 115n 100p 100p 9.9n 1u 1)
rrsel5 rsel5_s rwl_sel5 1k
vrsel6 rsel6_s 0 pulse(0 {vdd} 135n 100p 100p 9.9n 1u 1)
rrsel6 rsel6_s rwl_sel6 1k
vrsel7 rsel7_s 0 pulse(0 {vdd} 155n 100p 100p 9.9n 1u 1)
rrsel7 rsel7_s rwl_sel7 1k
vrsel8 rsel8_s 0 pulse(0 {vdd} 175n 100p 100p 9.9n 1u 1)
rrsel8 rsel8_s rwl_sel8 1k
vrsel9 rsel9_s 0 pulse(0 {vdd} 195n 100p 100p 9.9n 1u 1)
rrsel9 rsel9_s rwl_sel9 1k
vrsel10 rsel10_s 0 pulse(0 {vdd} 215n 100p 100p 9.9n 1u 1)
rrsel10 rsel10_s rwl_sel10 1k
vrsel11 rsel11_s 0 pulse(0 {vdd} 235n 100p 100p 9.9n 1u 1)
rrsel11 rsel11_s rwl_sel11 1k
vrsel12 rsel12_s 0 pulse(0 {vdd} 255n 100p 100p 9.9n 1u 1)
rrsel12 rsel12_s rwl_sel12 1k
vrsel13 rsel13_s 0 pulse(0 {vdd} 275n 100p 100p 9.9n 1u 1)
rrsel13 rsel13_s rwl_sel13 1k
vrsel14 rsel14_s 0 pulse(0 {vdd} 295n 100p 100p 9.9n 1u 1)
rrsel14 rsel14_s rwl_sel14 1k
vrsel15 rsel15_s 0 pulse(0 {vdd} 315n 100p 100p 9.9n 1u 1)
rrsel15 rsel15_s rwl_sel15 1k

* then a zero written over the highest level (row 15), over one near where a cell rests in hold (row 10) and
* over the lowest (row 0), and a one over the next highest (row 14), over a middle level (row 5) and over the
* next lowest (row 1)
vhold hold_s 0 pulse({vdd} 0 330n 100p 100p 17.4n 20n 6)
rhold hold_s hold 1k
vwen wen_s 0 pulse(0 {vdd} 332.5n 100p 100p 14.9n 20n 6)
rwen wen_s wen 1k
vboost boost_s 0 pulse(0 {vdd} 340n 100p 100p 4.9n 20n 6)
rboost boost_s boost 1k
vdata data_s 0 pwl(0 0 390n 0 390.1n {vdd})
rdata data_s wdata0 1k
vwsel15 wsel15_s 0 pulse(0 {vdd} 335n 100p 100p 9.9n 1u 1)
rwsel15 wsel15_s wwl_sel15 1k
vwsel10 wsel10_s 0 pulse(0 {vdd} 355n 100p 100p 9.9n 1u 1)
rwsel10 wsel10_s wwl_sel10 1k
vwsel0 wsel0_s 0 pulse(0 {vdd} 375n 100p 100p 9.9n 1u 1)
rwsel0 wsel0_s wwl_sel0 1k
vwsel14 wsel14_s 0 pulse(0 {vdd} 395n 100p 100p 9.9n 1u 1)
rwsel14 wsel14_s wwl_sel14 1k
vwsel5 wsel5_s 0 pulse(0 {vdd} 415n 100p 100p 9.9n 1u 1)
rwsel5 wsel5_s wwl_sel5 1k
vwsel1 wsel1_s 0 pulse(0 {vdd} 435n 100p 100p 9.9n 1u 1)
rwsel1 wsel1_s wwl_sel1 1k
rwsel2 wwl_sel2 0 1k
rwsel3 wwl_sel3 0 1k
rwsel4 wwl_sel4 0 1k
rwsel6 wwl_sel6 0 1k
rwsel7 wwl_sel7 0 1k
rwsel8 wwl_sel8 0 1k
rwsel9 wwl_sel9 0 1k
rwsel11 wwl_sel11 0 1k
rwsel12 wwl_sel12 0 1k
rwsel13 wwl_sel13 0 1k

.control
set num_threads=1
save v(rbl) v(sae_a) v(q0) v(sn0) v(sn1) v(sn5) v(sn10) v(sn14) v(sn15) v(wen_a)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
tran 100p $&stop_time 0 100p

let vtrip = vdd_level / 2
let row = 0
while row lt 16
  let edge = row + 1
  let start = 10.05e-9 + 20e-9 * row
  let done = start + 19e-9
  meas tran sae_at when v(sae_a)=vtrip rise=$&edge
  meas tran rbl_at find v(rbl) when v(sae_a)=vtrip rise=$&edge
  meas tran rwl_at when v(rwl$&row)=vtrip rise=1
  meas tran q_after find v(q0) at=$&done
  let rwl_ns = (rwl_at - start) * 1e9
  let sae_ns = (sae_at - rwl_at) * 1e9
  echo "read_point $&row $&rbl_at $&q_after $&rwl_ns $&sae_ns"
  unlet sae_at rbl_at rwl_at q_after
  let row = row + 1
end

* level of each written row just before its write and just after it, while wbl still holds the data, and
* the step that wbl couples into row 10, which sits through the zero writes at 0 V and the one writes at vdd
if writes_cs gt 0.5
  meas tran zero_old_high find v(sn15) at=330n
  meas tran zero_from_high find v(sn15) at=349n
  meas tran zero_old_middle find v(sn10) at=350n
  meas tran zero_from_middle find v(sn10) at=369n
  meas tran zero_old_low find v(sn0) at=370n
  meas tran zero_from_low find v(sn0) at=389n
  meas tran one_old_high find v(sn14) at=390n
  meas tran one_from_high find v(sn14) at=409n
  meas tran one_old_middle find v(sn5) at=410n
  meas tran one_from_middle find v(sn5) at=429n
  meas tran one_old_low find v(sn1) at=430n
  meas tran one_from_low find v(sn1) at=449n
  meas tran row_ten_at_one find v(sn10) at=409n
  let wbl_coupling = (row_ten_at_one - zero_from_middle) / vdd_level
  echo "wbl_coupling = $&wbl_coupling"
  meas tran wen_on when v(wen_a)=vtrip rise=1
  meas tran wen_off when v(wen_a)=vtrip fall=1
  let wbl_data_ns = (wen_off - wen_on) * 1e9
  echo "wbl_data_ns = $&wbl_data_ns"
end
.endc
.end
