* unit_write_driver
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
vpch pch_in vss pwl(0 {vdd} 1n {vdd} 1.02n 0)
xdrive_pch pch_in vss vss vdd vdd pch_n sky130_fd_sc_hd__inv_2
vwen wen_in vss pwl(0 {vdd} 1.5n {vdd} 1.52n 0 2.5n 0 2.52n {vdd})
xdrive_wen wen_in vss vss vdd vdd wen sky130_fd_sc_hd__inv_2
xdrive_idle vdd vss vss vdd vdd wen_idle sky130_fd_sc_hd__inv_2
xdrive_one vss vss vss vdd vdd din_one sky130_fd_sc_hd__inv_2
xdrive_zero vdd vss vss vdd vdd din_zero sky130_fd_sc_hd__inv_2

* WRITE ONE
xpre1 bl1 blb1 pch_n vdd precharge
xwd1 bl1 blb1 din_one wen vdd vss write_driver
c_bl1  bl1  vss 30f
c_blb1 blb1 vss 30f

* WRITE ZERO
xpre0 bl0 blb0 pch_n vdd precharge
xwd0 bl0 blb0 din_zero wen vdd vss write_driver
c_bl0  bl0  vss 30f
c_blb0 blb0 vss 30f

* IDLE DRIVER
xpre2 bl2 blb2 pch_n vdd precharge
xwd2 bl2 blb2 din_zero wen_idle vdd vss write_driver
c_bl2  bl2  vss 30f
c_blb2 blb2 vss 30f

* WRITE ONE BESIDE A COLUMN WRITING ZERO
* loads as extracted from the drawn array: 10 fF to the partner line, and the true line
* 10 fF from the next pair's true line, which the write-zero column pulls down
xpre3 bl3 blb3 pch_n vdd precharge
xwd3 bl3 blb3 din_one wen vdd vss write_driver
c_bl3   bl3  vss 5f
c_blb3  blb3 vss 15f
c_pair3 bl3  blb3 10f
c_next3 bl3  bl0 10f

.tran 2p 5n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
let low = vsup/10
meas tran wen_rise when v(wen)=$&half rise=1
meas tran one_done when v(blb1)=$&low fall=1
meas tran zero_done when v(bl0)=$&low fall=1
let twd_ns = (one_done-wen_rise)*1e9
if zero_done-wen_rise > one_done-wen_rise
  let twd_ns = (zero_done-wen_rise)*1e9
end
meas tran high1_start find v(bl1) at=1.5n
meas tran high1_min min v(bl1) from=1.5n to=2.5n
meas tran high0_start find v(blb0) at=1.5n
meas tran high0_min min v(blb0) from=1.5n to=2.5n
let dip_mv = (high1_start-high1_min)*1e3
if high0_start-high0_min > high1_start-high1_min
  let dip_mv = (high0_start-high0_min)*1e3
end
meas tran idle_bl_start find v(bl2) at=1.5n
meas tran idle_bl_min min v(bl2) from=1.5n to=5n
meas tran idle_blb_start find v(blb2) at=1.5n
meas tran idle_blb_min min v(blb2) from=1.5n to=5n
let idle_droop_mv = (idle_bl_start-idle_bl_min)*1e3
if idle_blb_start-idle_blb_min > idle_bl_start-idle_bl_min
  let idle_droop_mv = (idle_blb_start-idle_blb_min)*1e3
end
meas tran coupled_done when v(blb3)=$&low fall=1
meas tran coupled_high_min min v(bl3) from=1.5n to=2.5n
let coupled_twd_ns = (coupled_done-wen_rise)*1e9
let coupled_dip_mv = (vsup-coupled_high_min)*1e3
echo "twd_ns = $&twd_ns"
echo "coupled_twd_ns = $&coupled_twd_ns"
echo "coupled_dip_mv = $&coupled_dip_mv"
echo "dip_mv = $&dip_mv"
echo "idle_droop_mv = $&idle_droop_mv"
.endc
.end
