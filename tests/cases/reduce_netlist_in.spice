* a cell to reduce: an input finger, a shorted dummy, a charge-injection dummy whose drain and source are the
* input net and which Magic gave the whole diffusion of that net, and a switch between two nets
.subckt sample IN REF S OUT VSS
X0 OUT IN t VSS sg13_lv_nmos ad=0.51p pd=3.68u as=0.285p ps=1.88u w=1.5u l=0.3u pre_layout=0
X1 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0 ps=0 w=2u l=0.3u pre_layout=0
X2 IN S IN VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=3.9668p ps=49.72u w=0.15u l=0.13u pre_layout=0
X3 REF S hold VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.201p ps=2.68u w=0.3u l=0.13u pre_layout=0
X4 hold VSS cap_cmim l=3.35u w=3.35u
.ends sample
