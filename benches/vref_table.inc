* latch reference and hold-bias code for each supply level
* At 1.08 V and slow a zero written over a one ends at 0.43 V (drawn column), where its read device
* brings RBL only to about 0.13 V by the time SAE rises, so the reference sits lower there.
.param hb_code=6
.param vref_level={vdd < 1.14 ? 0.07 : (vdd < 1.26 ? 0.15 : 0.15)}
