* latch trip point in the array, rbl minus vref at the decision boundary, in mV
* Worst of the three backgrounds from the trip bench as committed, the victim on the extracted column as the
* macro benches simulate it (local MIM 2.7 um and the drawn comb on vlocal), one run a corner
* (signoff sim signoff/asaki.toml trip --corner CORNER --samples 0).
* The table keys on sg13g2_lv_nmos_ctl, which each of the kit's mos corner libraries sets to a value of its own
* (tt 1.208, ss 0.494, ff 1.431, sf 0.851, fs 1.320), and on cap_cpara for the two ss corners (0.9 with bcs
* passives, 1.1 with wcs), because the local reference's MIM moves the trip point with the capacitor corner.
* A crossing run gets the value of its process.
.param trip_typ=-0.95 trip_slow=-7.16 trip_ss_bcs=0.30 trip_fast=6.00 trip_sf=1.27 trip_fs=-2.56
.param trip_ss={cap_cpara < 0.95 ? trip_ss_bcs : trip_slow}
.param trip_mv={sg13g2_lv_nmos_ctl < 0.67 ? trip_ss : (sg13g2_lv_nmos_ctl < 1.03 ? trip_sf : (sg13g2_lv_nmos_ctl < 1.26 ? trip_typ : (sg13g2_lv_nmos_ctl < 1.375 ? trip_fs : trip_fast)))}
