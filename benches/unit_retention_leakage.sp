* unit_retention_leakage
.include $ROOT/build/spice/tiadp10_seq.spice
.include $ROOT/spice/port_ctrl.spice
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
.param vdda_retain = {vdd-0.364}

* BLOCK SUPPLIES
vsense_row   vdd vdd_row   0
vsense_y     vdd vdd_y     0
vsense_pre   vdd vdd_pre   0
vsense_wd    vdd vdd_wd    0
vsense_sa    vdd vdd_sa    0
vsense_ctrl  vdd vdd_ctrl  0
vsense_chain vdd vdd_chain 0
vsense_seq   vdd vdd_seq   0
vsense_sw    vdd vdd_sw    0

* INPUT DRIVERS
* sources are inverted by kit inverters on the bench supply; clocks run at 100 MHz
vclk clk_in vss pulse({vdd} 0 5n 50p 50p 4.95n 10n)
vclka clka_in vss pulse({vdd} 0 5n 50p 50p 2.95n 10n)
xclk clk_in vss vss vbench vbench clk sky130_fd_sc_hd__inv_2
xclka clka_in vss vss vbench vbench clka sky130_fd_sc_hd__inv_2
xhigh vss vss vss vbench vbench high sky130_fd_sc_hd__inv_2
xlow vbench vss vss vbench vbench low sky130_fd_sc_hd__inv_2

* SEQUENCER IN RETAIN
xseq clk high high ready retain vdd_seq vss tiadp10_seq
.ic v(xseq.x_45_.a_1283_21)=0 v(xseq.x_41_.a_1108_47)=0 v(xseq.x_42_.a_1108_47)=0
+ v(xseq.x_43_.a_1108_47)=0 v(xseq.x_44_.a_1108_47)=0

* RETENTION SWITCH
* the array rail is held at the level the retention bench settled to
xswitch vdd_sw vdda retain retention_switch
vdda vdda 0 {vdda_retain}

* ONE PORT
xctrl clka high low high high high high high low high low high low high low high
+ so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ ready retain high t1 t2 t3 go ra0 ra1 ra2 ra3 ra4 wlen dummy_start yen pch_n wen sae
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 q0 q1 q2 q3 q4 q5 q6 q7 vdd_ctrl vss port_ctrl
xchain go t1 detect t2 t3 vdd_chain vss delay_chain
xdummy dummy_start detect vdd_chain vss dummy_wordline
xrow ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_row vss row_decoder
xy ra0 yen y0 y1 vdd_y vss y_decoder
xpre0 bl0 blb0 pch_n vdd_pre precharge
xpre1 bl1 blb1 pch_n vdd_pre precharge
xpre2 bl2 blb2 pch_n vdd_pre precharge
xpre3 bl3 blb3 pch_n vdd_pre precharge
xpre4 bl4 blb4 pch_n vdd_pre precharge
xpre5 bl5 blb5 pch_n vdd_pre precharge
xpre6 bl6 blb6 pch_n vdd_pre precharge
xpre7 bl7 blb7 pch_n vdd_pre precharge
xwd0 bl0 blb0 dq0 wen vdd_wd vss write_driver
xwd1 bl1 blb1 dq1 wen vdd_wd vss write_driver
xwd2 bl2 blb2 dq2 wen vdd_wd vss write_driver
xwd3 bl3 blb3 dq3 wen vdd_wd vss write_driver
xwd4 bl4 blb4 dq4 wen vdd_wd vss write_driver
xwd5 bl5 blb5 dq5 wen vdd_wd vss write_driver
xwd6 bl6 blb6 dq6 wen vdd_wd vss write_driver
xwd7 bl7 blb7 dq7 wen vdd_wd vss write_driver
xsa0 bl0 blb0 sae so0 sob0 vdd_sa vss sense_amp
xsa1 bl1 blb1 sae so1 sob1 vdd_sa vss sense_amp
xsa2 bl2 blb2 sae so2 sob2 vdd_sa vss sense_amp
xsa3 bl3 blb3 sae so3 sob3 vdd_sa vss sense_amp
xsa4 bl4 blb4 sae so4 sob4 vdd_sa vss sense_amp
xsa5 bl5 blb5 sae so5 sob5 vdd_sa vss sense_amp
xsa6 bl6 blb6 sae so6 sob6 vdd_sa vss sense_amp
xsa7 bl7 blb7 sae so7 sob7 vdd_sa vss sense_amp

* LOADS
cwl0 wl0 vss 30f
cwl1 wl1 vss 30f
cwl2 wl2 vss 30f
cwl3 wl3 vss 30f
cwl4 wl4 vss 30f
cwl5 wl5 vss 30f
cwl6 wl6 vss 30f
cwl7 wl7 vss 30f
cwl8 wl8 vss 30f
cwl9 wl9 vss 30f
cwl10 wl10 vss 30f
cwl11 wl11 vss 30f
cwl12 wl12 vss 30f
cwl13 wl13 vss 30f
cwl14 wl14 vss 30f
cwl15 wl15 vss 30f
cy0 y0 vss 200f
cy1 y1 vss 200f
cbl0 bl0 vss 30f
cblb0 blb0 vss 30f
cbl1 bl1 vss 30f
cblb1 blb1 vss 30f
cbl2 bl2 vss 30f
cblb2 blb2 vss 30f
cbl3 bl3 vss 30f
cblb3 blb3 vss 30f
cbl4 bl4 vss 30f
cblb4 blb4 vss 30f
cbl5 bl5 vss 30f
cblb5 blb5 vss 30f
cbl6 bl6 vss 30f
cblb6 blb6 vss 30f
cbl7 bl7 vss 30f
cblb7 blb7 vss 30f
cq0 q0 vss 10f
cq1 q1 vss 10f
cq2 q2 vss 10f
cq3 q3 vss 10f
cq4 q4 vss 10f
cq5 q5 vss 10f
cq6 q6 vss 10f
cq7 q7 vss 10f
cready ready vss 20f
cretain retain vss 20f

.tran 20p 60n
.control
set num_threads=1
save v(retain) v(ready) v(wlen) v(yen) v(pch_n) v(wen) v(sae) v(go) v(wl0) v(y0) v(y1) v(bl0) v(xctrl.clkr) v(xseq.gated_clk)
+ i(vsense_row) i(vsense_y) i(vsense_pre) i(vsense_wd) i(vsense_sa) i(vsense_ctrl) i(vsense_chain) i(vsense_seq) i(vsense_sw)
run

* AVERAGES OVER TWO CLOCK CYCLES
meas tran i_row   avg i(vsense_row)   from=40n to=60n
meas tran i_y     avg i(vsense_y)     from=40n to=60n
meas tran i_pre   avg i(vsense_pre)   from=40n to=60n
meas tran i_wd    avg i(vsense_wd)    from=40n to=60n
meas tran i_sa    avg i(vsense_sa)    from=40n to=60n
meas tran i_ctrl  avg i(vsense_ctrl)  from=40n to=60n
meas tran i_chain avg i(vsense_chain) from=40n to=60n
meas tran i_seq   avg i(vsense_seq)   from=40n to=60n
meas tran i_sw    avg i(vsense_sw)    from=40n to=60n
meas tran retain_min min v(retain) from=40n to=60n
meas tran wlen_max max v(wlen) from=40n to=60n
meas tran clkr_max max v(xctrl.clkr) from=40n to=60n
meas tran gated_max max v(xseq.gated_clk) from=40n to=60n
meas tran wl_max max v(wl0) from=40n to=60n
meas tran pch_max max v(pch_n) from=40n to=60n

let row_ua = i_row*1e6
let y_ua = i_y*1e6
let pre_ua = i_pre*1e6
let wd_ua = i_wd*1e6
let sa_ua = i_sa*1e6
let ctrl_ua = i_ctrl*1e6
let chain_ua = i_chain*1e6
let seq_ua = i_seq*1e6
let switch_ua = i_sw*1e6
let port_ua = row_ua+y_ua+pre_ua+wd_ua+sa_ua+ctrl_ua+chain_ua
let macro_periphery_ua = 2*port_ua+seq_ua
echo "row_ua = $&row_ua"
echo "y_ua = $&y_ua"
echo "pre_ua = $&pre_ua"
echo "wd_ua = $&wd_ua"
echo "sa_ua = $&sa_ua"
echo "ctrl_ua = $&ctrl_ua"
echo "chain_ua = $&chain_ua"
echo "seq_ua = $&seq_ua"
echo "switch_ua = $&switch_ua"
echo "port_ua = $&port_ua"
echo "macro_periphery_ua = $&macro_periphery_ua"
echo "retain_min_v = $&retain_min"
echo "wlen_max_v = $&wlen_max"
echo "clkr_max_v = $&clkr_max"
echo "gated_clk_max_v = $&gated_max"
echo "pch_n_max_v = $&pch_max"
.endc
.end
