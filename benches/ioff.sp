ioff bench: off current of the write device against its length, gate and source at vdd
.param vdd=1.32 length=0.5u drain=0
vdd vdd 0 {vdd}
vsn sn 0 {vdd}
vwbl wbl 0 {drain*vdd}
XMW wbl vdd sn vdd sg13_lv_pmos w=0.15u l={length}

.control
set num_threads=1
foreach size 130n 200n 300n 500n 700n 1000n 1500n 2000n 3000n
  alterparam length=$size
  alterparam drain=0
  reset
  op
  let current = -i(vsn)*1e12
  set offfull = "$&current"
  alterparam drain=0.85
  reset
  op
  let current = -i(vsn)*1e12
  set offhold = "$&current"
  echo "ioff_pa_l$size = $offfull"
  echo "ioff_hold_pa_l$size = $offhold"
end
.endc
.end
