* latch reference and hold-bias code for each supply level
* VREF is set from the read margins of a one and a zero against the trip point, with the drawn column extracted
* (access bench, a zero written over a one). At 1.08 V a zero brings RBL to 0.27 V at slow and 0.50 V at fs,
* so VREF lies near the middle at slow, a little high, because at the cold corners the stored one sets retention.
* At 1.2 V the zero reaches 0.82 V at typ and VREF is at the middle, since the stored one, which sets retention
* there, gains most from it. At 1.32 V VREF stays low, because at fast the stored zero sets retention and write
* disturb while the one holds its margin through the hold.
.param hb_code=6
.param vref_level={vdd < 1.14 ? 0.14 : (vdd < 1.26 ? 0.40 : 0.15)}
