* unit_y_decoder
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* ACCESS START AND ADDRESS
* go and the address register take the same gclk edge, as in port_ctrl, so the address of the
* last access is still on the decoder when yen rises. An edge at 0.5 ns with go held in reset
* loads a0 = 1, and a0 then alternates every access, so each access breaks one Y line and makes the other.
vclk clk_source vss pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd} 2n {vdd} 2.05n 0 3n 0 3.05n {vdd}
+ 7n {vdd} 7.05n 0 8n 0 8.05n {vdd} 12n {vdd} 12.05n 0 13n 0 13.05n {vdd} 17n {vdd} 17.05n 0 18n 0 18.05n {vdd})
vgo_reset go_reset_source vss pwl(0 0 1n 0 1.05n {vdd} 4.4n {vdd} 4.45n 0 4.9n 0 4.95n {vdd} 9.4n {vdd} 9.45n 0
+ 9.9n 0 9.95n {vdd} 14.4n {vdd} 14.45n 0 14.9n 0 14.95n {vdd} 19.4n {vdd} 19.45n 0 19.9n 0 19.95n {vdd})
va0 a0_source vss pwl(0 {vdd} 1n {vdd} 1.05n 0 5n 0 5.05n {vdd} 10n {vdd} 10.05n 0 15n 0 15.05n {vdd})
xdrive_clk clk_source vss vss vbench vbench gclk sky130_fd_sc_hd__inv_4
xdrive_reset go_reset_source vss vss vbench vbench go_reset_n sky130_fd_sc_hd__buf_1
xdrive_a0 a0_source vss vss vbench vbench a0_d sky130_fd_sc_hd__buf_1
cgclk gclk vss 6f $ 30 um clock spine
xgo gclk vdd go_reset_n vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_2 $ as in port_ctrl
xra0 gclk a0_d vss vss vdd vdd a0 sky130_fd_sc_hd__dfxtp_1 $ as in port_ctrl
xyen go vss vss vdd vdd yen sky130_fd_sc_hd__buf_2 $ as in port_ctrl
xbusy go vss vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1 $ as in port_ctrl
cyen yen vss 4f $ 20 um

* T1
* t1 comes from the delay chain with the four t1 gates of port_ctrl, so it tracks the corner
xchain go t1 vdd t2 t3 vdd vss delay_chain
xt1_wlen vss t1 vss vss vdd vdd wlen_int sky130_fd_sc_hd__and2b_1
xt1_pch vss t1 vss vss vdd vdd pch_int sky130_fd_sc_hd__and2b_1
xt1_wen vss t1 vss vss vss vdd vdd wen_int sky130_fd_sc_hd__and3b_1
xt1_dummy vss t1 vss vss vdd vdd dummy_int sky130_fd_sc_hd__and2b_1

* DECODER
xy a0 yen y0 y1 vdd vss y_decoder

* Y-LINE WIRING
* Extracted wiring of by0, the heaviest line (425 fF), on both lines. y0 also couples to the
* other port's Y line, so 87 fF of its share to vss goes to that line instead.
cy_pair y0 y1 148.4f
cy0 y0 vss 189.6f
cy0_other y0 y_other 87f
cy1 y1 vss 276.6f

* Y-DEVICE GATES
* one row of a Y line: eight cells with two Y devices each, source and drain on vss for the largest gate load
.subckt y_line_row y vss
xg0  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg1  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg2  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg3  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg4  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg5  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg6  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg7  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg8  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg9  vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg10 vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg11 vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg12 vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg13 vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg14 vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
xg15 vss y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.122 ps=0.71 pd=1.42
.ends
xy0_row0  y0 vss y_line_row
xy0_row1  y0 vss y_line_row
xy0_row2  y0 vss y_line_row
xy0_row3  y0 vss y_line_row
xy0_row4  y0 vss y_line_row
xy0_row5  y0 vss y_line_row
xy0_row6  y0 vss y_line_row
xy0_row7  y0 vss y_line_row
xy0_row8  y0 vss y_line_row
xy0_row9  y0 vss y_line_row
xy0_row10 y0 vss y_line_row
xy0_row11 y0 vss y_line_row
xy0_row12 y0 vss y_line_row
xy0_row13 y0 vss y_line_row
xy0_row14 y0 vss y_line_row
xy0_row15 y0 vss y_line_row
xy1_row0  y1 vss y_line_row
xy1_row1  y1 vss y_line_row
xy1_row2  y1 vss y_line_row
xy1_row3  y1 vss y_line_row
xy1_row4  y1 vss y_line_row
xy1_row5  y1 vss y_line_row
xy1_row6  y1 vss y_line_row
xy1_row7  y1 vss y_line_row
xy1_row8  y1 vss y_line_row
xy1_row9  y1 vss y_line_row
xy1_row10 y1 vss y_line_row
xy1_row11 y1 vss y_line_row
xy1_row12 y1 vss y_line_row
xy1_row13 y1 vss y_line_row
xy1_row14 y1 vss y_line_row
xy1_row15 y1 vss y_line_row

* OTHER PORT'S Y LINE
* A copy of the decoder and go register drives it, so its edges follow the corner and the
* driver sizes. It carries only its wiring, which makes its edges faster than in the array.
* It rises with y1 on the same clock edge at 7 ns and falls inside that access, rises again
* while both lines are low and falls about as y0 rises in the access at 12 ns, and in the
* access at 17 ns rises after y1 has settled and falls with it.
vclk_other clk_other_source vss pwl(0 {vdd} 0.5n {vdd} 0.55n 0 1.5n 0 1.55n {vdd} 7n {vdd} 7.05n 0 8n 0 8.05n {vdd}
+ 10n {vdd} 10.05n 0 11n 0 11.05n {vdd} 18.5n {vdd} 18.55n 0 19.5n 0 19.55n {vdd})
vgo_reset_other go_reset_other_source vss pwl(0 0 1n 0 1.05n {vdd} 8.5n {vdd} 8.55n 0 9n 0 9.05n {vdd}
+ 12.2n {vdd} 12.25n 0 12.7n 0 12.75n {vdd} 19.7n {vdd} 19.75n 0 20.2n 0 20.25n {vdd})
xdrive_clk_other clk_other_source vss vss vbench vbench gclk_other sky130_fd_sc_hd__inv_4
xdrive_reset_other go_reset_other_source vss vss vbench vbench go_reset_other_n sky130_fd_sc_hd__buf_1
cgclk_other gclk_other vss 6f
xgo_other gclk_other vdd go_reset_other_n vss vss vdd vdd go_other sky130_fd_sc_hd__dfrtp_2
xyen_other go_other vss vss vdd vdd yen_other sky130_fd_sc_hd__buf_2
cyen_other yen_other vss 4f
xy_other vss yen_other y_other y_other_idle vdd vss y_decoder
cy_other y_other vss 338f $ 425 fF less the coupling to y0
cy_other_idle y_other_idle vss 425f

.tran 10p 22n 0 50p
.control
set num_threads=1
save v(vdd) v(go) v(a0) v(yen) v(t1) v(y0) v(y1) v(y_other)
run
let vsup = v(vdd)[0]
let half = vsup/2
let low = vsup/10
let high = vsup*0.9

* ACCESSES TO Y0 AT 2 AND 12 NS, TO Y1 AT 7 AND 17 NS
* The idle y1 of the y0 accesses sees only its own port. The idle y0 sees both aggressors on
* one edge at 7 ns, and the other port's line alone after 18.5 ns.
let delay_ns = 0
let rise_ns = 0
let margin_ns = 1
let t1_ns = 1
let other_max_v = 0
let idle_same_v = 0
let idle_both_v = 0
let idle_other_v = 0
let errors = 0
foreach start 1.5e-9 6.5e-9 11.5e-9 16.5e-9
  let t_stop = $start + 5e-9
  if $start = 1.5e-9 | $start = 11.5e-9
    let pick = 0
  else
    let pick = 1
  end
  * a failed measure keeps its last value, so each starts from one that fails every check
  let up = 1
  let up90 = 1
  meas tran go_in when v(go)=$&half rise=1 td=$start
  meas tran t1_in when v(t1)=$&half rise=1 td=$start
  meas tran peak0 max v(y0) from=$start to=$&t_stop
  meas tran peak1 max v(y1) from=$start to=$&t_stop
  if pick = 0
    meas tran up when v(y0)=$&half rise=1 td=$start
    meas tran up10 when v(y0)=$&low rise=1 td=$start
    meas tran up90 when v(y0)=$&high rise=1 td=$start
    let selected = peak0
    let other = peak1
    if other > idle_same_v
      let idle_same_v = other
    end
  else
    meas tran up when v(y1)=$&half rise=1 td=$start
    meas tran up10 when v(y1)=$&low rise=1 td=$start
    meas tran up90 when v(y1)=$&high rise=1 td=$start
    let selected = peak1
    let other = peak0
    if $start = 6.5e-9
      let idle_both_v = other
    else
      meas tran peak_other max v(y0) from=18.7n to=$&t_stop
      let idle_other_v = peak_other
    end
  end
  if selected < high
    let errors = errors + 1
  end
  if other > other_max_v
    let other_max_v = other
  end
  if (up-go_in)*1e9 > delay_ns
    let delay_ns = (up-go_in)*1e9
  end
  if (up90-up10)*1e9 > rise_ns
    let rise_ns = (up90-up10)*1e9
  end

  * SETTLING BEFORE T1
  if (t1_in-up90)*1e9 < margin_ns
    let margin_ns = (t1_in-up90)*1e9
  end
  if (t1_in-go_in)*1e9 < t1_ns
    let t1_ns = (t1_in-go_in)*1e9
  end
end
if other_max_v > low
  let errors = errors + 1
end
echo "errors = $&errors"
echo "other_max_v = $&other_max_v"
echo "idle_same_v = $&idle_same_v"
echo "idle_both_v = $&idle_both_v"
echo "idle_other_v = $&idle_other_v"
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "t1_ns = $&t1_ns"
echo "margin_ns = $&margin_ns"
.endc
.end
