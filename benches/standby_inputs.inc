* controller inputs for the standby bench, each from a source through 1 kOhm with 100 ps edges
* Rising clock edges come at 2.5 ns and every 5 ns after. RST_N rises after two of them, the synchroniser
* releases the controller on the next two, and WE stays high, so the writes are accepted on the edges at
* 22.5 ns and every 20 ns after, row by row. The clock stops low after the edge at 347.5 ns, when BUSY is low.
vclk clk_s 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n 70)
vrst rst_s 0 pwl(0 0 11n 0 11.1n {vdd})
vwe we_s 0 pwl(0 {vdd} 325n {vdd} 325.1n 0)

* row j is held from 5 + 20j to 25 + 20j ns, around its accepting edge
va0 addr0_s 0 pulse(0 {vdd} 25n 100p 100p 19.9n 40n 8)
va1 addr1_s 0 pulse(0 {vdd} 45n 100p 100p 39.9n 80n 4)
va2 addr2_s 0 pulse(0 {vdd} 85n 100p 100p 79.9n 160n 2)
va3 addr3_s 0 pulse(0 {vdd} 165n 100p 100p 159.9n 320n 1)

* checkerboard: din bit i is row[0] for even i and its inverse for odd i
vodd odd_s 0 pulse({vdd} 0 25n 100p 100p 19.9n 40n 8)

rclk clk_s clk 1k
rrst rst_s rst_n 1k
rwe we_s we 1k
rre 0 re 1k
raddr0 addr0_s addr0 1k
raddr1 addr1_s addr1 1k
raddr2 addr2_s addr2 1k
raddr3 addr3_s addr3 1k
rdin0 addr0_s din0 1k
rdin1 odd_s din1 1k
rdin2 addr0_s din2 1k
rdin3 odd_s din3 1k
rdin4 addr0_s din4 1k
rdin5 odd_s din5 1k
rdin6 addr0_s din6 1k
rdin7 odd_s din7 1k
rdin8 addr0_s din8 1k
rdin9 odd_s din9 1k
rdin10 addr0_s din10 1k
rdin11 odd_s din11 1k
rdin12 addr0_s din12 1k
rdin13 odd_s din13 1k
rdin14 addr0_s din14 1k
rdin15 odd_s din15 1k

* test mode off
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
