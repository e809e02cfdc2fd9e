disturb bench
.include ../circuits/column.sp
.include ../circuits/column_wire.sp
.include ctrl_bridges.inc
.include macro_env.inc
.include vref_table.inc
.param data=0
.csparam vdd_level={vdd}
.csparam data_cs={data}

* shared lines, negative rail, ladder and reference decoupler
xbuf wen hold pdis sae wen_a hold_a pdis_a sae_a vdd 0 line_buffers
xboost boost vneg vdd 0 wwl_boost
xladder hb2 hb1 hb0 hb vdd 0 hold_ladder
xcref vref 0 cap_cmim w=17u l=17u

* rows 0 and 1, each word line with its wire and the gates of the 15 other columns as one load
xwwl0 wwl_sel0 vneg wwl0 vdd 0 wwl_driver
xrwl0 rwl_sel0 rwl0 vdd 0 rwl_driver
xwwl1 wwl_sel1 vneg wwl1 vdd 0 wwl_driver
xrwl1 rwl_sel1 rwl1 vdd 0 rwl_driver
xwirew0 wwl0 0 cparasitic c=22f
xwirer0 rwl0 0 cparasitic c=15f
xwirew1 wwl1 0 cparasitic c=22f
xwirer1 rwl1 0 cparasitic c=15f

* Rows 2 to 15 stay in hold for the whole run, so their word lines are tied to the rails
* in place of idle drivers, to keep the run short.
xcolumn wwl0 wwl1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ rwl0 rwl1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wdata0 wen_a hold_a hb pdis_a sae_a vref q0 vdd 0 column

* the other latch outputs of the bench top, q1 carrying the stored word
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

* clock and reset
vclock_on clock_on 0 {vdd}
vrst rst_s 0 pwl(0 0 10n 0 10.1n {vdd})
rrst rst_s rst_n 1k
crst rst_n 0 5f

* word stored in row 0, on the free q1 input of the bench top; it rises after time 0 so that
* d_cosim passes the edge
vdata data_s 0 pwl(0 0 5n 0 5.1n {vdd*data})
rdata data_s q1 1k
cdata q1 0 5f

.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/disturb_top.vvp"] delay=1n

* The run stops on a copy of done delayed by about 1 ns, so that the result bits, which change on
* the same edge, have finished their ramps at the last time point. The stop takes a plain number.
rdone_late done done_late 10k
cdone_late done_late 0 100f

.control
set num_threads=1
save v(wwl0) v(wwl1) v(sae_a) v(wen_a) v(hold_a) v(xcolumn.wbl) v(done) v(done_late)
+ v(errors0) v(errors1) v(errors2) v(errors3) v(errors4) v(errors5) v(errors6) v(errors7) v(errors8) v(errors9)
+ v(reads0) v(reads1)

* the run ends at the first wrong read, or after 60 right ones (1500 opposite writes)
stop when v(done_late) > 0.5
tran 1n 32u

let vtrip = vdd_level/2
let half = vdd_level/2
let last = length(time) - 1
let finished = v(done)[last] gt half
let wrong = v(reads0)[last] gt half
let stored = v(reads1)[last] gt half
let right_reads = 1*(v(errors0)[last] gt half) + 2*(v(errors1)[last] gt half) + 4*(v(errors2)[last] gt half) + 8*(v(errors3)[last] gt half) + 16*(v(errors4)[last] gt half) + 32*(v(errors5)[last] gt half) + 64*(v(errors6)[last] gt half) + 128*(v(errors7)[last] gt half) + 256*(v(errors8)[last] gt half) + 512*(v(errors9)[last] gt half)
print right_reads

* opposite writes before the last read, counted as row 1 word line pulses
meas tran last_read when v(sae_a)=vtrip rise=last
let low = v(wwl1) lt vtrip
let points = length(low)
let starts = low[1,points-1] gt low[0,points-2]
let before = time[1,points-1] lt last_read
let pulses = mean(starts*before)*length(starts)

* a run that ends without a wrong read gives only a lower bound
if finished
  let writes = pulses
  let writes_bound = 1 - wrong
  let data_error = abs(stored - data_cs)
  print writes
  print writes_bound
  print data_error
else
  echo "error: the run ended before the bench top finished"
end

* write driver and word line timing of the first opposite write, and the bitline before the second
let edge = vdd_level - 0.05
meas tran wen_on when v(wen_a)=vtrip rise=2
meas tran wen_off when v(wen_a)=vtrip fall=2
meas tran wen_next when v(wen_a)=vtrip rise=3
meas tran wwl_down when v(wwl1)=edge fall=1
meas tran wwl_up when v(wwl1)=edge rise=1
meas tran hold_between max v(hold_a) from=$&wen_off to=$&wen_next
let gap_middle = (wen_off + wen_next)/2
meas tran wbl_between find v(xcolumn.wbl) at=$&gap_middle
let wbl_drive_ns = 1e9*(wen_off - wen_on)
let wwl_low_ns = 1e9*(wwl_up - wwl_down)
let lead_ns = 1e9*(wwl_down - wen_on)
let lag_ns = 1e9*(wen_off - wwl_up)
let gap_ns = 1e9*(wen_next - wen_off)
print wbl_drive_ns
print wwl_low_ns
print lead_ns
print lag_ns
print gap_ns
print hold_between
print wbl_between
.endc
.end
