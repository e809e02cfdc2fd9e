model leakage bench
.include ../macro_env.inc
.include ../vref_table.inc
.csparam vdd_level={vdd}

* hold: every word line off, predischarge on, wbl parked at hb by the write driver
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
rsae sae 0 1k
vwen wen_s 0 dc 0
rwen wen_s wen 1k
vhold hold_s 0 dc {vdd}
rhold hold_s hold 1k
vpdis pdis_s 0 dc {vdd}
rpdis pdis_s pdis 1k
vdata data_s 0 dc 0
rdata data_s wdata0 1k

* every storage node held through 1 kohm
vsn0 sn0_s 0 dc {0.5*vdd} ac 0
rsn0 sn0_s sn0 1k
vsn1 sn1_s 0 dc {0.5*vdd} ac 0
rsn1 sn1_s sn1 1k
vsn2 sn2_s 0 dc {0.5*vdd} ac 0
rsn2 sn2_s sn2 1k
vsn3 sn3_s 0 dc {0.5*vdd} ac 0
rsn3 sn3_s sn3 1k
vsn4 sn4_s 0 dc {0.5*vdd} ac 0
rsn4 sn4_s sn4 1k
vsn5 sn5_s 0 dc {0.5*vdd} ac 0
rsn5 sn5_s sn5 1k
vsn6 sn6_s 0 dc {0.5*vdd} ac 0
rsn6 sn6_s sn6 1k
vsn7 sn7_s 0 dc {0.5*vdd} ac 0
rsn7 sn7_s sn7 1k
vsn8 sn8_s 0 dc {0.5*vdd} ac 0
rsn8 sn8_s sn8 1k
vsn9 sn9_s 0 dc {0.5*vdd} ac 0
rsn9 sn9_s sn9 1k
vsn10 sn10_s 0 dc {0.5*vdd} ac 0
rsn10 sn10_s sn10 1k
vsn11 sn11_s 0 dc {0.5*vdd} ac 0
rsn11 sn11_s sn11 1k
vsn12 sn12_s 0 dc {0.5*vdd} ac 0
rsn12 sn12_s sn12 1k
vsn13 sn13_s 0 dc {0.5*vdd} ac 0
rsn13 sn13_s sn13 1k
vsn14 sn14_s 0 dc {0.5*vdd} ac 0
rsn14 sn14_s sn14 1k
vsn15 sn15_s 0 dc {0.5*vdd} ac 0
rsn15 sn15_s sn15 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let top = vdd_level + 0.25
let vstep = 0.025

* hold bias on wbl
op
let hb_v = v(wbl)
echo "hb_v = $&hb_v"
destroy all

* current into the storage node of row 0 for wbl at hb, at ground and at vdd
dc vsn0 -0.05 $&top $&vstep
wrdata leak_hb.txt i(vsn0)
destroy all
alter vhold dc = 0
alter vwen dc = $&vdd_level
dc vsn0 -0.05 $&top $&vstep
wrdata leak_ground.txt i(vsn0)
destroy all
alter vdata dc = $&vdd_level
dc vsn0 -0.05 $&top $&vstep
wrdata leak_vdd.txt i(vsn0)
destroy all

* storage-node capacitance in hold from the 1 MHz currents of the 1 V sources, with every node at the
* same level: rows 0 and 15 at the ends of the column and row 4 inside it, each with its neighbours' share
alter vdata dc = 0
alter vwen dc = 0
alter vhold dc = $&vdd_level
let level = -0.05
while level le top
  let row = 0
  while row lt 16
    alter vsn$&row dc = $&level
    let row = row + 1
  end
  alter @vsn0[acmag] = 1
  ac lin 1 1meg 1meg
  let self = imag(i(vsn0))
  let above = imag(i(vsn1))
  echo "csn_point 0 $&level $&self 0 $&above"
  destroy all
  alter @vsn0[acmag] = 0
  alter @vsn4[acmag] = 1
  ac lin 1 1meg 1meg
  let self = imag(i(vsn4))
  let below = imag(i(vsn3))
  let above = imag(i(vsn5))
  echo "csn_point 4 $&level $&self $&below $&above"
  destroy all
  alter @vsn4[acmag] = 0
  alter @vsn15[acmag] = 1
  ac lin 1 1meg 1meg
  let self = imag(i(vsn15))
  let below = imag(i(vsn14))
  echo "csn_point 15 $&level $&self $&below 0"
  destroy all
  alter @vsn15[acmag] = 0
  let level = level + 0.2
end
.endc
.end
