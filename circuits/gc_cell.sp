* two-transistor pmos gain cell with mim storage
.subckt gc_cell WWL RWL WBL RBL VDD VSS
XMW WBL WWL SN VDD sg13_lv_pmos w=0.15u l=0.5u     ; narrowest; length from the i_off sweep at fast, 85 c
XMR RBL SN RWL VDD sg13_lv_pmos w=0.5u l=0.13u     ; 2 ua at slow with a 0.35 v zero and rwl coupling
XCS VSS SN cap_cmim w=1.4u l=1.4u                  ; 1.96 um2 inside the 3 um pitch
.ends gc_cell
