* unit_delay_chain
vdd vdd 0 {vdd}
vss vss 0 0

* INPUT PULSE
vstart start vss pwl(0 {vdd} 1n {vdd} 1.02n 0 6n 0 6.02n {vdd})
xdrive start vss vss vdd vdd in sky130_fd_sc_hd__inv_2

* CHAIN AND TAP LOADS
xchain in t1 detect t2 t3 vdd vss delay_chain
xstart t1 vss vss vdd vdd dummy_start sky130_fd_sc_hd__buf_4
xdummy dummy_start detect vdd vss dummy_wordline
xload1 t1 vss vss vdd vdd load1 sky130_fd_sc_hd__inv_2
xload2 t2 vss vss vdd vdd load2 sky130_fd_sc_hd__inv_2
xload3 t3 vss vss vdd vdd load3 sky130_fd_sc_hd__inv_2
c_t1 t1 vss 3f
c_t2 t2 vss 3f
c_t3 t3 vss 3f

.tran 2p 11n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1
meas tran t1_rise when v(t1)=$&half rise=1
meas tran t2_rise when v(t2)=$&half rise=1
meas tran t3_rise when v(t3)=$&half rise=1
meas tran t1_fall when v(t1)=$&half fall=1
meas tran t2_fall when v(t2)=$&half fall=1
meas tran t3_fall when v(t3)=$&half fall=1
let t1_ns = (t1_rise-in_rise)*1e9
let t2_ns = (t2_rise-in_rise)*1e9
let t3_ns = (t3_rise-in_rise)*1e9
let t1_fall_ns = (t1_fall-in_fall)*1e9
let t2_fall_ns = (t2_fall-in_fall)*1e9
let t3_fall_ns = (t3_fall-in_fall)*1e9

* TAP ORDER ON BOTH EDGES
let order_ok = 0
if t1_ns > 0 & t2_ns > t1_ns & t3_ns > t2_ns
  if t1_fall_ns > 0 & t2_fall_ns > t1_fall_ns & t3_fall_ns > t2_fall_ns
    let order_ok = 1
  end
end
echo "t1_ns = $&t1_ns"
echo "t2_ns = $&t2_ns"
echo "t3_ns = $&t3_ns"
echo "t1_fall_ns = $&t1_fall_ns"
echo "t2_fall_ns = $&t2_fall_ns"
echo "t3_fall_ns = $&t3_fall_ns"
echo "order_ok = $&order_ok"
.endc
.end
