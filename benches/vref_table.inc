* latch reference and hold-bias code
* VREF is 0.15 V at every supply from 1.08 to 1.32 V. A stored one leaves RBL near 12 mV at SAE at every corner, so
* it keeps about 130 mV, while a zero written over a one and then lifted by both neighbours still brings RBL near
* 0.4 V at slow with the negative rail's second kick (victim bench), so one value serves the whole supply range.
.param hb_code=6
.param vref_level=0.15
