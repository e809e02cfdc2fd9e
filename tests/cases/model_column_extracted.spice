* extracted column as magic writes it, reduced to its cells and bitline wire, for the model probe tests
.subckt column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WDATA WEN HOLD HB PDIS SAE VREF Q VDD VSS
X0 rbl xc0_sn RWL0 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 xc0_sn WWL0 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X2 VSS xc0_sn cap_cmim l=1.26u w=1.56u
X3 rbl xc1_sn RWL1 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X4 xc1_sn WWL1 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X5 VSS xc1_sn cap_cmim l=1.26u w=1.56u
X6 rbl xc2_sn RWL2 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X7 xc2_sn WWL2 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X8 VSS xc2_sn cap_cmim l=1.26u w=1.56u
X9 rbl xc3_sn RWL3 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X10 xc3_sn WWL3 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X11 VSS xc3_sn cap_cmim l=1.26u w=1.56u
X12 rbl xc4_sn RWL4 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X13 xc4_sn WWL4 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X14 VSS xc4_sn cap_cmim l=1.26u w=1.56u
X15 rbl xc5_sn RWL5 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X16 xc5_sn WWL5 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X17 VSS xc5_sn cap_cmim l=1.26u w=1.56u
X18 rbl xc6_sn RWL6 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X19 xc6_sn WWL6 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X20 VSS xc6_sn cap_cmim l=1.26u w=1.56u
X21 rbl xc7_sn RWL7 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X22 xc7_sn WWL7 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X23 VSS xc7_sn cap_cmim l=1.26u w=1.56u
X24 rbl xc8_sn RWL8 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X25 xc8_sn WWL8 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X26 VSS xc8_sn cap_cmim l=1.26u w=1.56u
X27 rbl xc9_sn RWL9 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X28 xc9_sn WWL9 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X29 VSS xc9_sn cap_cmim l=1.26u w=1.56u
X30 rbl xc10_sn RWL10 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X31 xc10_sn WWL10 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X32 VSS xc10_sn cap_cmim l=1.26u w=1.56u
X33 rbl xc11_sn RWL11 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X34 xc11_sn WWL11 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X35 VSS xc11_sn cap_cmim l=1.26u w=1.56u
X36 rbl xc12_sn RWL12 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X37 xc12_sn WWL12 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X38 VSS xc12_sn cap_cmim l=1.26u w=1.56u
X39 rbl xc13_sn RWL13 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X40 xc13_sn WWL13 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X41 VSS xc13_sn cap_cmim l=1.26u w=1.56u
X42 rbl xc14_sn RWL14 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X43 xc14_sn WWL14 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X44 VSS xc14_sn cap_cmim l=1.26u w=1.56u
X45 rbl xc15_sn RWL15 VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X46 xc15_sn WWL15 wbl VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.5u pre_layout=0
X47 VSS xc15_sn cap_cmim l=1.26u w=1.56u
Cw0 rbl VSS 1.1e-14
Cw1 wbl VSS 1.7e-14
.ends column
