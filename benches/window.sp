window bench
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.csparam vdd_level={vdd}

* clock and reset
vclock_on clock_on 0 {vdd}

* reset in cycle 2 of the write of 0x0000 to row 2 (cycle 78 counted from the first access at 32.5 ns)
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd} 425n {vdd} 425.1n 0 426.5n 0 426.6n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/window_top.vvp"] delay=1n

* shared lines, negative rail, ladder and reference decoupler
xbuf wen hold pdis sae wen_a hold_a pdis_a sae_a vdd 0 line_buffers
xboost boost vneg vdd 0 wwl_boost
xladder hb2 hb1 hb0 hb vdd 0 hold_ladder
xcref vref 0 cap_cmim w=17u l=17u

* row drivers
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

* Rows 0, 2 and 3 take the measured writes and carry the real cells of all 16 columns,
* so their word lines see every gate and vneg the data-dependent load of a written row.
* The other rows carry their wire and the gates of the 15 other columns as one load.
xwirew0 wwl0 0 cparasitic c=7.2f
xwirer0 rwl0 0 cparasitic c=7.2f
xwirew1 wwl1 0 cparasitic c=22f
xwirer1 rwl1 0 cparasitic c=15f
xwirew2 wwl2 0 cparasitic c=7.2f
xwirer2 rwl2 0 cparasitic c=7.2f
xwirew3 wwl3 0 cparasitic c=7.2f
xwirer3 rwl3 0 cparasitic c=7.2f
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

* column 0
xcolumn wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wdata0 wen_a hold_a hb pdis_a sae_a vref q0 vdd 0 column

* Every word written here (0x0000, 0xFFFF and 0xAAAA) gives the odd columns one value and
* columns 2 to 14 another. Each group shares one bitline pair, driven by a write driver
* and a predischarge device scaled by its size, with the wire of all its columns.
.subckt written_cells WWL0 WWL2 WWL3 RWL0 RWL2 RWL3 WBL RBL VDD VSS
XC0 WWL0 RWL0 WBL RBL VDD VSS gc_cell
XC2 WWL2 RWL2 WBL RBL VDD VSS gc_cell
XC3 WWL3 RWL3 WBL RBL VDD VSS gc_cell
.ends written_cells

xodd1 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd3 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd5 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd7 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd9 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd11 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd13 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xodd15 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_odd rbl_odd vdd 0 written_cells
xwdodd wdata1 wen_a hold_a hb wbl_odd vdd 0 write_driver m=8
xpdodd pdis_a rbl_odd vdd 0 rbl_predischarge m=8
xwirewodd wbl_odd 0 cparasitic c=57.6f
xwirerodd rbl_odd 0 cparasitic c=57.6f

xeven2 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xeven4 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xeven6 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xeven8 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xeven10 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xeven12 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xeven14 wwl0 wwl2 wwl3 rwl0 rwl2 rwl3 wbl_even rbl_even vdd 0 written_cells
xwdeven wdata2 wen_a hold_a hb wbl_even vdd 0 write_driver m=7
xpdeven pdis_a rbl_even vdd 0 rbl_predischarge m=7
xwireweven wbl_even 0 cparasitic c=50.4f
xwirereven rbl_even 0 cparasitic c=50.4f

* the bench top compares column 0 only; the other latch outputs are tied low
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

.control
set num_threads=1
save v(wwl0) v(wwl2) v(wwl3) v(boost) v(vneg)
+ v(xcolumn.xc0.sn) v(xcolumn.xc1.sn) v(xcolumn.xc2.sn) v(xcolumn.xc3.sn) v(xodd1.xc0.sn) v(xodd15.xc0.sn)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(reads0) v(reads1) v(reads2) v(reads3) v(reads4) v(reads5) v(done)
tran 500p 600n

* storage nodes 2 ns after each written word line is back at vdd; rows 1 to 15 are
* written once first, as background
let vtrip = vdd_level/2
meas tran t_row0_ones when v(wwl0)=vtrip rise=1
meas tran t_row0_zeros when v(wwl0)=vtrip rise=2
meas tran t_row0_mixed when v(wwl0)=vtrip rise=3
meas tran t_row2_ones when v(wwl2)=vtrip rise=2
meas tran t_row2_cut when v(wwl2)=vtrip rise=3
meas tran t_row3_ones when v(wwl3)=vtrip rise=2
let at_a = t_row0_ones + 2n
let at_b = t_row0_zeros + 2n
let at_c = t_row0_mixed + 2n
let at_d = t_row2_ones + 2n
let at_e = t_row2_cut + 2n
let at_f = t_row3_ones + 2n
meas tran one_row0_col0 find v(xcolumn.xc0.sn) at=$&at_a
meas tran one_row0_col15 find v(xodd15.xc0.sn) at=$&at_a
meas tran zero_row0_col0 find v(xcolumn.xc0.sn) at=$&at_b
meas tran zero_row0_col15 find v(xodd15.xc0.sn) at=$&at_b
meas tran zero_mixed_col0 find v(xcolumn.xc0.sn) at=$&at_c
meas tran one_mixed_col1 find v(xodd1.xc0.sn) at=$&at_c
meas tran one_row2_col0 find v(xcolumn.xc2.sn) at=$&at_d
meas tran zero_row2_cut find v(xcolumn.xc2.sn) at=$&at_e
meas tran zero_mixed_reset find v(xcolumn.xc0.sn) at=$&at_e
meas tran one_mixed_reset find v(xodd1.xc0.sn) at=$&at_e
meas tran zero_row1_reset find v(xcolumn.xc1.sn) at=$&at_e
meas tran one_row3_col0 find v(xcolumn.xc3.sn) at=$&at_f
meas tran boost_at_reset find v(boost) at=425.05n

.include decode.inc
let errors = counted + 16*(3 - reads) + 512*(1 - done)
print errors

meas tran vneg_low min v(vneg)
let oxide_v = vdd_level - vneg_low
print oxide_v
.endc
.end
