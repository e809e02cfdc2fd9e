* clock bursts of the retention reads, written by scripts/retention_schedule.py
* read holds (us): 250 1000 1240 1540 1910
vclock_on clock_on 0 pwl(
+ 0 {vdd} 356n {vdd} 356.001n {vdd*5.007059954533396e-06} 250001n {vdd*5.007059954533396e-06}
+ 250001.001n {vdd} 250004.65n {vdd} 250366n {vdd} 250366.001n {vdd*1.6674726117598519e-06}
+ 1000001n {vdd*1.6674726117598519e-06} 1000001.001n {vdd} 1000004.65n {vdd} 1000366n {vdd}
+ 1000366.001n {vdd*5.2162119868526464e-06} 1240001n {vdd*5.2162119868526464e-06} 1240001.001n {vdd} 1240004.65n {vdd}
+ 1240366n {vdd} 1240366.001n {vdd*4.171707479869011e-06} 1540001n {vdd*4.171707479869011e-06} 1540001.001n {vdd}
+ 1540004.65n {vdd} 1540366n {vdd} 1540366.001n {vdd*3.381691522096854e-06} 1910001n {vdd*3.381691522096854e-06}
+ 1910001.001n {vdd} 1910004.65n {vdd} 1910366n {vdd} 1910366.001n 0)
.csparam retention_rounds=5
.csparam retention_rows=65535
.csparam retention_stop=0.001910418207
.csparam retention_step=1e-05
