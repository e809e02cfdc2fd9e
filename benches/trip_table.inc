* latch trip point in the array, rbl minus vref at the decision boundary, in mV
* Worst of the three backgrounds from the trip bench as committed, on the extracted latch (drawn column,
* local MIM 3.35 um), one run a corner (signoff sim signoff/asaki.toml trip --corner CORNER --samples 0),
* the same to six digits with and without the shorted dummies.
* The corners that share supply and temperature differ only in process, so the table keys on
* sg13g2_lv_nmos_ctl, which each of the kit's mos corner libraries sets to a value of its own
* (tt 1.208, ss 0.494, ff 1.431, sf 0.851, fs 1.320). A crossing run gets the value of its process.
.param trip_typ=-0.44 trip_slow=-3.79 trip_fast=4.51 trip_sf=1.77 trip_fs=-1.09
.param trip_mv={sg13g2_lv_nmos_ctl < 0.67 ? trip_slow : (sg13g2_lv_nmos_ctl < 1.03 ? trip_sf : (sg13g2_lv_nmos_ctl < 1.26 ? trip_typ : (sg13g2_lv_nmos_ctl < 1.375 ? trip_fs : trip_fast)))}
