* write-bitline driver with hold-bias park switch
.subckt write_driver WDATA WEN HOLD HB WBL VDD VSS

* local inverters
XIDP DATAB WDATA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives two gates
XIDN DATAB WDATA VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; drives two gates
XIEP WENB WEN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives one gate
XIEN WENB WEN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; drives one gate
XIHP HOLDB HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; drives one gate
XIHN HOLDB HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; drives one gate

* tristate inverter, enable devices on the bitline side
XMPD PUP DATAB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; wbl settles well inside 2 ns at slow
XMPE WBL WENB PUP VDD sg13_lv_pmos w=0.6u l=0.13u ; as XMPD, small drain on wbl
XMNE WBL WEN PDN VSS sg13_lv_nmos w=0.3u l=0.13u ; wbl settles well inside 2 ns at slow
XMND PDN DATAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as XMNE

* park switch to the hold bias
XMHN WBL HOLD HB VSS sg13_lv_nmos w=0.5u l=0.5u ; long channel, no dead band at slow and cold
XMHP WBL HOLDB HB VDD sg13_lv_pmos w=0.5u l=0.5u ; long channel, carries the high taps

.ends write_driver
