* one column of the array with its row drivers, negative rail, ladder and the 15 other latches on vref
* the other columns are their word line load (wire plus 15 cell gates) and their latches with a quiet rbl
xboost boost vneg vdd 0 wwl_boost
xbuf wen hold pdis sae wen_a hold_a pdis_a sae_a vdd 0 line_buffers
xladder hb2 hb1 hb0 hb vdd 0 hold_ladder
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

xpd1 pdis_a rbl1 vdd 0 rbl_predischarge
xsa1 sae_a rbl1 vref q1 vdd 0 sense_latch
xwirerbl1 rbl1 0 cparasitic c=18f
xpd2 pdis_a rbl2 vdd 0 rbl_predischarge
xsa2 sae_a rbl2 vref q2 vdd 0 sense_latch
xwirerbl2 rbl2 0 cparasitic c=18f
xpd3 pdis_a rbl3 vdd 0 rbl_predischarge
xsa3 sae_a rbl3 vref q3 vdd 0 sense_latch
xwirerbl3 rbl3 0 cparasitic c=18f
xpd4 pdis_a rbl4 vdd 0 rbl_predischarge
xsa4 sae_a rbl4 vref q4 vdd 0 sense_latch
xwirerbl4 rbl4 0 cparasitic c=18f
xpd5 pdis_a rbl5 vdd 0 rbl_predischarge
xsa5 sae_a rbl5 vref q5 vdd 0 sense_latch
xwirerbl5 rbl5 0 cparasitic c=18f
xpd6 pdis_a rbl6 vdd 0 rbl_predischarge
xsa6 sae_a rbl6 vref q6 vdd 0 sense_latch
xwirerbl6 rbl6 0 cparasitic c=18f
xpd7 pdis_a rbl7 vdd 0 rbl_predischarge
xsa7 sae_a rbl7 vref q7 vdd 0 sense_latch
xwirerbl7 rbl7 0 cparasitic c=18f
xpd8 pdis_a rbl8 vdd 0 rbl_predischarge
xsa8 sae_a rbl8 vref q8 vdd 0 sense_latch
xwirerbl8 rbl8 0 cparasitic c=18f
xpd9 pdis_a rbl9 vdd 0 rbl_predischarge
xsa9 sae_a rbl9 vref q9 vdd 0 sense_latch
xwirerbl9 rbl9 0 cparasitic c=18f
xpd10 pdis_a rbl10 vdd 0 rbl_predischarge
xsa10 sae_a rbl10 vref q10 vdd 0 sense_latch
xwirerbl10 rbl10 0 cparasitic c=18f
xpd11 pdis_a rbl11 vdd 0 rbl_predischarge
xsa11 sae_a rbl11 vref q11 vdd 0 sense_latch
xwirerbl11 rbl11 0 cparasitic c=18f
xpd12 pdis_a rbl12 vdd 0 rbl_predischarge
xsa12 sae_a rbl12 vref q12 vdd 0 sense_latch
xwirerbl12 rbl12 0 cparasitic c=18f
xpd13 pdis_a rbl13 vdd 0 rbl_predischarge
xsa13 sae_a rbl13 vref q13 vdd 0 sense_latch
xwirerbl13 rbl13 0 cparasitic c=18f
xpd14 pdis_a rbl14 vdd 0 rbl_predischarge
xsa14 sae_a rbl14 vref q14 vdd 0 sense_latch
xwirerbl14 rbl14 0 cparasitic c=18f
xpd15 pdis_a rbl15 vdd 0 rbl_predischarge
xsa15 sae_a rbl15 vref q15 vdd 0 sense_latch
xwirerbl15 rbl15 0 cparasitic c=18f
