* a cell to reduce: two input fingers, a shorted dummy at each rail, a dummy whose bulk is on another
* net, and a MIM and a wire capacitor
.subckt pair A B T N VDD VSS
X0 d1 A T VDD sg13_lv_pmos ad=0.285p pd=1.88u as=0.51p ps=3.68u w=1.5u l=0.3u pre_layout=0
X1 T A d1 VDD sg13_lv_pmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.3u pre_layout=0
X4 VDD VDD VDD VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0 ps=0 w=1u l=0.3u pre_layout=0
X9 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.3u pre_layout=0
X5 N N N VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X8 VSS d1 cap_cmim l=1.26u w=1.56u
C0 d1 VSS 1.5f
.ends pair
