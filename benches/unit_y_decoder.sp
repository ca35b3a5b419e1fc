* unit_y_decoder
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* ADDRESS AND ENABLE DRIVERS
* a0 alternates every access, set 1.0 ns before yen rises, so each access breaks one Y line and makes the other
va0 a0_source vss pwl(0 0 6n 0 6.05n {vdd} 11n {vdd} 11.05n 0 16n 0 16.05n {vdd})
vyen yen_source vss pwl(0 0 2n 0 2.05n {vdd} 4.4n {vdd} 4.45n 0 7n 0 7.05n {vdd} 9.4n {vdd} 9.45n 0
+ 12n 0 12.05n {vdd} 14.4n {vdd} 14.45n 0 17n 0 17.05n {vdd} 19.4n {vdd} 19.45n 0)
xdrive_a0 a0_source vss vss vbench vbench a0 sky130_fd_sc_hd__buf_1
xdrive_yen yen_source vss vss vbench vbench yen sky130_fd_sc_hd__buf_2
cyen yen vss 4f $ 20 um

* DECODER AND Y LINES
xy a0 yen y0 y1 vdd vss y_decoder
cy0 y0 vss 200f
cy1 y1 vss 200f

.tran 10p 21n 0 50p
.control
set num_threads=1
save v(vdd) v(yen_source) v(a0) v(yen) v(y0) v(y1)
run
let vsup = v(vdd)[0]
let half = vsup/2
let low = vsup/10
let high = vsup*0.9

* ACCESSES TO Y0 AT 2 AND 12 NS, TO Y1 AT 7 AND 17 NS
let delay_ns = 0
let rise_ns = 0
let other_max_v = 0
let errors = 0
foreach start 1.5e-9 6.5e-9 11.5e-9 16.5e-9
  let t_stop = $start + 4.5e-9
  if $start = 1.5e-9 | $start = 11.5e-9
    let pick = 0
  else
    let pick = 1
  end
  meas tran yen_in when v(yen_source)=$&half rise=1 td=$start
  meas tran peak0 max v(y0) from=$start to=$&t_stop
  meas tran peak1 max v(y1) from=$start to=$&t_stop
  if pick = 0
    meas tran up when v(y0)=$&half rise=1 td=$start
    meas tran up10 when v(y0)=$&low rise=1 td=$start
    meas tran up90 when v(y0)=$&high rise=1 td=$start
    let selected = peak0
    let other = peak1
  else
    meas tran up when v(y1)=$&half rise=1 td=$start
    meas tran up10 when v(y1)=$&low rise=1 td=$start
    meas tran up90 when v(y1)=$&high rise=1 td=$start
    let selected = peak1
    let other = peak0
  end
  if selected < high
    let errors = errors + 1
  end
  if other > other_max_v
    let other_max_v = other
  end
  if (up-yen_in)*1e9 > delay_ns
    let delay_ns = (up-yen_in)*1e9
  end
  if (up90-up10)*1e9 > rise_ns
    let rise_ns = (up90-up10)*1e9
  end
end
if other_max_v > low
  let errors = errors + 1
end
echo "errors = $&errors"
echo "other_max_v = $&other_max_v"
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
.endc
.end
