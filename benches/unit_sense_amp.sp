* unit_sense_amp
vdd vdd 0 {vdd}
vss vss 0 0

* CONTROLS
vfire fire_in vss pwl(0 {vdd} 0.2n {vdd} 0.22n 0)
xdrive_sae fire_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2
xdrive_wl  fire_in vss vss vdd vdd wl  sky130_fd_sc_hd__inv_2

* 120 MV, BL HIGH
xsa_wide bl_wide blb_wide sae out_wide outn_wide vdd vss sense_amp
c_bl_wide  bl_wide  vss 30f
c_blb_wide blb_wide vss 30f
xcell_wide_x blb_wide wl  cell_wide vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.061 ps=1.42 pd=0.71
xcell_wide_y cell_wide vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xload_wide_t  out_wide  vss vss vss vdd vdd nor_wide_t  sky130_fd_sc_hd__nor2_1
xload_wide_c  outn_wide vss vss vss vdd vdd nor_wide_c  sky130_fd_sc_hd__nor2_1
c_out_wide  out_wide  vss 2f
c_outn_wide outn_wide vss 2f

* 40 MV, BL HIGH
xsa_high bl_high blb_high sae out_high outn_high vdd vss sense_amp
c_bl_high  bl_high  vss 30f
c_blb_high blb_high vss 30f
xcell_high_x blb_high wl  cell_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.061 ps=1.42 pd=0.71
xcell_high_y cell_high vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xload_high_t  out_high  vss vss vss vdd vdd nor_high_t  sky130_fd_sc_hd__nor2_1
xload_high_c  outn_high vss vss vss vdd vdd nor_high_c  sky130_fd_sc_hd__nor2_1
c_out_high  out_high  vss 2f
c_outn_high outn_high vss 2f

* 40 MV, BLB HIGH
xsa_low bl_low blb_low sae out_low outn_low vdd vss sense_amp
c_bl_low  bl_low  vss 30f
c_blb_low blb_low vss 30f
xcell_low_x bl_low wl  cell_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.061 ps=1.42 pd=0.71
xcell_low_y cell_low vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xload_low_t  out_low  vss vss vss vdd vdd nor_low_t  sky130_fd_sc_hd__nor2_1
xload_low_c  outn_low vss vss vss vdd vdd nor_low_c  sky130_fd_sc_hd__nor2_1
c_out_low  out_low  vss 2f
c_outn_low outn_low vss 2f

.ic v(bl_wide)={vdd} v(blb_wide)={vdd-0.12}
.ic v(bl_high)={vdd} v(blb_high)={vdd-0.04}
.ic v(bl_low)={vdd-0.04} v(blb_low)={vdd}

.tran 2p 1.5n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
let full = 0.9*vsup
let low = 0.1*vsup
meas tran sae_rise when v(sae)=$&half rise=1
let sae_start = 0.1*vsup
meas tran sae_begin when v(sae)=$&sae_start rise=1
let diff_wide = v(bl_wide)-v(blb_wide)
meas tran split_wide find diff_wide at=$&sae_begin
let split_mv = split_wide*1e3
meas tran wide_done when v(out_wide)=$&full rise=1
let tsense_ns = (wide_done-sae_rise)*1e9

* OUTPUTS BEFORE SAE
let idle_max = 0
foreach node out_wide outn_wide out_high outn_high out_low outn_low
  meas tran idle_out max v($node) from=0 to=0.2n
  if idle_out > idle_max
    let idle_max = idle_out
  end
end

* OUTPUTS AFTER SAE
meas tran wide_t  max v(out_wide)  from=1.2n to=1.5n
meas tran wide_c  max v(outn_wide) from=$&sae_rise to=1.5n
meas tran high_t  max v(out_high)  from=1.2n to=1.5n
meas tran high_c  max v(outn_high) from=$&sae_rise to=1.5n
meas tran low_t   max v(out_low)   from=$&sae_rise to=1.5n
meas tran low_c   max v(outn_low)  from=1.2n to=1.5n
let sense_ok = 0
if idle_max < low
  if wide_t > full & wide_c < low & high_t > full & high_c < low & low_c > full & low_t < low
    let sense_ok = 1
  end
end
echo "tsense_ns = $&tsense_ns"
echo "split_mv = $&split_mv"
echo "sense_ok = $&sense_ok"
.endc
.end
