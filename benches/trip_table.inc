* latch trip point in the array, rbl minus vref at the decision boundary, in mV
* Worst of the three backgrounds from the trip bench as committed, the victim on the extracted column as the
* macro benches simulate it (local MIM 2.7 um and the drawn comb on vlocal), one run a corner
* (signoff sim signoff/asaki.toml trip --corner CORNER --samples 0).
* The corners that share supply and temperature differ only in process, so the table keys on
* sg13g2_lv_nmos_ctl, which each of the kit's mos corner libraries sets to a value of its own
* (tt 1.208, ss 0.494, ff 1.431, sf 0.851, fs 1.320). A crossing run gets the value of its process.
.param trip_typ=-3.34 trip_slow=-6.97 trip_fast=6.00 trip_sf=1.27 trip_fs=-2.35
.param trip_mv={sg13g2_lv_nmos_ctl < 0.67 ? trip_slow : (sg13g2_lv_nmos_ctl < 1.03 ? trip_sf : (sg13g2_lv_nmos_ctl < 1.26 ? trip_typ : (sg13g2_lv_nmos_ctl < 1.375 ? trip_fs : trip_fast)))}
