* latch reference and hold-bias code for each supply level
.param hb_code=6
.param vref_level={vdd < 1.14 ? 0.15 : (vdd < 1.26 ? 0.15 : 0.15)}
