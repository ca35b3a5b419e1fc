* unit_slice_loads
.include $ROOT/spice/dp10_load.spice
.include $ROOT/spice/dp10_load_drawn.spice

vdd vdd 0 {vdd}
vss vss 0 0

* RAMPED NODES
* each node has its own source, ramped once over 1 ns, with every other node at its level of a read
v_bl bl 0 pwl(0 {vdd} 1n {vdd} 2n 0)
v_wl wl 0 pwl(0 0 1n 0 2n {vdd})
v_y y 0 pwl(0 0 1n 0 2n {vdd})
v_sae sae 0 pwl(0 0 1n 0 2n {vdd})
v_pch pch_n 0 pwl(0 0 1n 0 2n {vdd})
v_wen wen 0 pwl(0 0 1n 0 2n {vdd})
v_wlen wlen 0 pwl(0 0 1n 0 2n {vdd})
v_bl_dev bl_dev 0 pwl(0 {vdd} 1n {vdd} 2n 0)
v_wl_dev wl_dev 0 pwl(0 0 1n 0 2n {vdd})
v_y_dev y_dev 0 pwl(0 0 1n 0 2n {vdd})

* LOADS
xtile_bl vdd vdd bl vdd vss vss vss vss vss vss vdd vdd vss dp10_load
xtile_wl vdd vdd vdd vdd vss wl vss vss vss vss vdd vdd vss dp10_load
xtile_y vdd vdd vdd vdd vss vss vss vss y vss vdd vdd vss dp10_load
xsa vdd vdd sae so sob vdd vss sense_amp
c_so so vss 4f
c_sob sob vss 4f
xpre vdd vdd pch_n vdd precharge
xwd vdd vdd vdd wen vdd vss write_driver
* every wlen input of the decoder, with row 0 selected
xrow vss vss vss vss wlen row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 vdd vss row_decoder
c_row0 row0 vss 20f

* DEVICE LOADS
* the wire-free tile gives the junction and gate part, to which the slices add the extracted wiring
xtile_bl_dev vdd vdd bl_dev vdd vss vss vss vss vss vss vdd vdd vss dp10_load_drawn
xtile_wl_dev vdd vdd vdd vdd vss wl_dev vss vss vss vss vdd vdd vss dp10_load_drawn
xtile_y_dev vdd vdd vdd vdd vss vss vss vss y_dev vss vdd vdd vss dp10_load_drawn

.tran 1p 2.5n
.control
set num_threads=1
run
let vsup = v(vdd)[0]

* CHARGE OVER THE RAMP
meas tran charge_bl integ i(v_bl) from=1n to=2.5n
let bl_ff = 1e15*abs(charge_bl)/vsup
echo "bl_ff = $&bl_ff"
meas tran charge_wl integ i(v_wl) from=1n to=2.5n
let wl_ff = 1e15*abs(charge_wl)/vsup
echo "wl_ff = $&wl_ff"
meas tran charge_y integ i(v_y) from=1n to=2.5n
let y_ff = 1e15*abs(charge_y)/vsup
echo "y_ff = $&y_ff"
meas tran charge_bl_dev integ i(v_bl_dev) from=1n to=2.5n
let bl_dev_ff = 1e15*abs(charge_bl_dev)/vsup
echo "bl_dev_ff = $&bl_dev_ff"
meas tran charge_wl_dev integ i(v_wl_dev) from=1n to=2.5n
let wl_dev_ff = 1e15*abs(charge_wl_dev)/vsup
echo "wl_dev_ff = $&wl_dev_ff"
meas tran charge_y_dev integ i(v_y_dev) from=1n to=2.5n
let y_dev_ff = 1e15*abs(charge_y_dev)/vsup
echo "y_dev_ff = $&y_dev_ff"
meas tran charge_sae integ i(v_sae) from=1n to=2.5n
let sae_ff = 1e15*abs(charge_sae)/vsup
echo "sae_ff = $&sae_ff"
meas tran charge_pch integ i(v_pch) from=1n to=2.5n
let pch_ff = 1e15*abs(charge_pch)/vsup
echo "pch_ff = $&pch_ff"
meas tran charge_wen integ i(v_wen) from=1n to=2.5n
let wen_ff = 1e15*abs(charge_wen)/vsup
echo "wen_ff = $&wen_ff"
meas tran charge_wlen integ i(v_wlen) from=1n to=2.5n
let wlen_ff = 1e15*abs(charge_wlen)/vsup
echo "wlen_ff = $&wlen_ff"
rusage all
.endc
.end
