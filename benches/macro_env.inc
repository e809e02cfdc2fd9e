* supply, hold-bias code and latch reference of every macro bench
vdd vdd 0 {vdd}
vhb2 hb2_s 0 {vdd*floor(hb_code/4)}
vhb1 hb1_s 0 {vdd*(floor(hb_code/2)-2*floor(hb_code/4))}
vhb0 hb0_s 0 {vdd*(hb_code-2*floor(hb_code/2))}
rhb2 hb2_s hb2 1k
rhb1 hb1_s hb1 1k
rhb0 hb0_s hb0 1k
vref vref_s 0 {vref_level}
rref vref_s vref 10k
