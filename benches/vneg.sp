vneg bench: negative word line rail and the largest oxide voltage on its path, one write pulse on a row of 16 cells
.param data=1
.csparam vdd_level={vdd}
vdd vdd 0 {vdd}

* select, then boost, as in a write
vsel sel_s 0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0)
rsel sel_s sel 1k
vboost boost_s 0 pwl(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
rboost boost_s boost 1k
vwbl wbl_s 0 {data*vdd}
rwbl wbl_s wbl 1k

xboost boost vneg vdd 0 wwl_boost
xladder 0 0 0 hb vdd 0 hold_ladder
xwwl0 sel vneg wwl0 vdd 0 wwl_driver
xwwl1 0 vneg wwl1 vdd 0 wwl_driver
xwwl2 0 vneg wwl2 vdd 0 wwl_driver
xwwl3 0 vneg wwl3 vdd 0 wwl_driver
xwwl4 0 vneg wwl4 vdd 0 wwl_driver
xwwl5 0 vneg wwl5 vdd 0 wwl_driver
xwwl6 0 vneg wwl6 vdd 0 wwl_driver
xwwl7 0 vneg wwl7 vdd 0 wwl_driver
xwwl8 0 vneg wwl8 vdd 0 wwl_driver
xwwl9 0 vneg wwl9 vdd 0 wwl_driver
xwwl10 0 vneg wwl10 vdd 0 wwl_driver
xwwl11 0 vneg wwl11 vdd 0 wwl_driver
xwwl12 0 vneg wwl12 vdd 0 wwl_driver
xwwl13 0 vneg wwl13 vdd 0 wwl_driver
xwwl14 0 vneg wwl14 vdd 0 wwl_driver
xwwl15 0 vneg wwl15 vdd 0 wwl_driver

* the written row: 16 cells on one bitline level and the word line wire
xcell0 wwl0 0 wbl 0 vdd 0 gc_cell
xcell1 wwl0 0 wbl 0 vdd 0 gc_cell
xcell2 wwl0 0 wbl 0 vdd 0 gc_cell
xcell3 wwl0 0 wbl 0 vdd 0 gc_cell
xcell4 wwl0 0 wbl 0 vdd 0 gc_cell
xcell5 wwl0 0 wbl 0 vdd 0 gc_cell
xcell6 wwl0 0 wbl 0 vdd 0 gc_cell
xcell7 wwl0 0 wbl 0 vdd 0 gc_cell
xcell8 wwl0 0 wbl 0 vdd 0 gc_cell
xcell9 wwl0 0 wbl 0 vdd 0 gc_cell
xcell10 wwl0 0 wbl 0 vdd 0 gc_cell
xcell11 wwl0 0 wbl 0 vdd 0 gc_cell
xcell12 wwl0 0 wbl 0 vdd 0 gc_cell
xcell13 wwl0 0 wbl 0 vdd 0 gc_cell
xcell14 wwl0 0 wbl 0 vdd 0 gc_cell
xcell15 wwl0 0 wbl 0 vdd 0 gc_cell
xwire wwl0 0 cparasitic c=7.2f

.control
set num_threads=1
tran 50p 25n
meas tran vneg_v min v(vneg)
let oxide_v = vdd_level - vneg_v
print oxide_v
let trip = vdd_level/2
let low = 0.1*vdd_level
meas tran wwl_fall trig v(sel) val=$&trip rise=1 targ v(wwl0) val=$&low fall=1
let wwl_fall_ns = 1e9*wwl_fall
print wwl_fall_ns
.endc
.end
