standby bench, controller: supply power of the routed controller, idle after reset with the clock stopped
.include ../build/netlist/asaki_ctrl.spice
.csparam vdd_level={vdd}

* the routed controller on its own supply; the latch outputs rest low with PDIS on
* clock twice in reset and four times after it, so that the synchroniser releases the controller, then stop low
vclk clk_s 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n 6)
vrst rst_s 0 pwl(0 0 11n 0 11.1n {vdd})
rclk clk_s clk 1k
rrst rst_s rst_n 1k

* requests, data and test mode low
rwe 0 we 1k
rre 0 re 1k
raddr0 0 addr0 1k
raddr1 0 addr1 1k
raddr2 0 addr2 1k
raddr3 0 addr3 1k
rdin0 0 din0 1k
rdin1 0 din1 1k
rdin2 0 din2 1k
rdin3 0 din3 1k
rdin4 0 din4 1k
rdin5 0 din5 1k
rdin6 0 din6 1k
rdin7 0 din7 1k
rdin8 0 din8 1k
rdin9 0 din9 1k
rdin10 0 din10 1k
rdin11 0 din11 1k
rdin12 0 din12 1k
rdin13 0 din13 1k
rdin14 0 din14 1k
rdin15 0 din15 1k
rtm_en 0 tm_en 1k
rtm_stress 0 tm_stress 1k
rwait0 0 wait_cycles0 1k
rwait1 0 wait_cycles1 1k
rwait2 0 wait_cycles2 1k
rwait3 0 wait_cycles3 1k
rwait4 0 wait_cycles4 1k
rwait5 0 wait_cycles5 1k
rwait6 0 wait_cycles6 1k
rwait7 0 wait_cycles7 1k

vctrl vdd_ctrl 0 {vdd}
xctrl clk rst_n we re addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tm_en tm_stress
+ wait_cycles7 wait_cycles6 wait_cycles5 wait_cycles4 wait_cycles3 wait_cycles2 wait_cycles1 wait_cycles0
+ wwl_sel15 wwl_sel14 wwl_sel13 wwl_sel12 wwl_sel11 wwl_sel10 wwl_sel9 wwl_sel8 wwl_sel7 wwl_sel6 wwl_sel5 wwl_sel4 wwl_sel3 wwl_sel2 wwl_sel1 wwl_sel0
+ rwl_sel15 rwl_sel14 rwl_sel13 rwl_sel12 rwl_sel11 rwl_sel10 rwl_sel9 rwl_sel8 rwl_sel7 rwl_sel6 rwl_sel5 rwl_sel4 rwl_sel3 rwl_sel2 rwl_sel1 rwl_sel0
+ boost wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ wen hold pdis sae dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ busy tm_done tm_fails8 tm_fails7 tm_fails6 tm_fails5 tm_fails4 tm_fails3 tm_fails2 tm_fails1 tm_fails0
+ tm_first7 tm_first6 tm_first5 tm_first4 tm_first3 tm_first2 tm_first1 tm_first0 vdd_ctrl 0 asaki_ctrl

rq0 q0 0 1k
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 0 1k
rq5 q5 0 1k
rq6 q6 0 1k
rq7 q7 0 1k
rq8 q8 0 1k
rq9 q9 0 1k
rq10 q10 0 1k
rq11 q11 0 1k
rq12 q12 0 1k
rq13 q13 0 1k
rq14 q14 0 1k
rq15 q15 0 1k

.control
set num_threads=1
save i(vctrl) v(busy) v(hold) v(pdis) v(wwl_sel0)
* At sf the default reltol stopped the run on a flip-flop node at a clock edge with a time step too small,
* and a smaller maximum step did not help, so this run tightens reltol.
option reltol=1e-4
tran 1n 1.4u 0 20n

* mean supply power over the last microsecond, long after the clock has stopped
meas tran ctrl_ua avg i(vctrl) from=0.4u to=1.4u
let ctrl_power_uw = -ctrl_ua*vdd_level*1e6

* idle: busy, hold closed and predischarge on, every word line off
let vhalf = vdd_level/2
meas tran busy_idle find v(busy) at=0.4u
meas tran hold_idle find v(hold) at=0.4u
meas tran pdis_idle find v(pdis) at=0.4u
meas tran wwl_idle find v(wwl_sel0) at=0.4u
let idle = (busy_idle lt vhalf) & (hold_idle gt vhalf) & (pdis_idle gt vhalf) & (wwl_idle lt vhalf)
print busy_idle hold_idle pdis_idle idle
if idle
  print ctrl_power_uw
else
  echo "standby: the controller did not come out of reset idle, so no power figure"
end
.endc
.end
