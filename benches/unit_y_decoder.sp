* unit_y_decoder
.include $ROOT/spice/port_ctrl.spice
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* Every source passes a kit inverter, so each pin sees a real edge and source impedance. The
* pins are: clk rising at 2, 14 and 20 ns, each 1 ns high; a0 selecting word 0, 1, 0, 1; the
* row address held at 15 by its pins. The second access has no edge of its own (below).
v_clk clk_source 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0 3.0n 0 3.05n {vdd} 14.0n {vdd} 14.05n 0 15.0n 0 15.05n {vdd}
+ 20.0n {vdd} 20.05n 0 21.0n 0 21.05n {vdd})
xdrive_clk clk_source vss vss vbench vbench clk_main sky130_fd_sc_hd__inv_2
v_a0 a0_source 0 pwl(0 {vdd} 2.6n {vdd} 2.65n 0 12.0n 0 12.05n {vdd} 18.0n {vdd} 18.05n 0)
xdrive_a0 a0_source vss vss vbench vbench a0 sky130_fd_sc_hd__inv_2
v_rst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrive_rst rst_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2
v_glitch glitch_source 0 pwl(0 {vdd} 2.5n {vdd} 2.55n 0)
xdrive_glitch glitch_source vss vss vbench vbench glitch_en sky130_fd_sc_hd__inv_2
v_window3 window3_source 0 pwl(0 {vdd} 13.0n {vdd} 13.05n 0 17.0n 0 17.05n {vdd})
xdrive_window3 window3_source vss vss vbench vbench window3 sky130_fd_sc_hd__inv_2
v_window4 window4_source 0 pwl(0 {vdd} 19.0n {vdd} 19.05n 0 25.0n 0 25.05n {vdd})
xdrive_window4 window4_source vss vss vbench vbench window4 sky130_fd_sc_hd__inv_2

* EDGE AT THE FALL OF T3
* The second access starts on a pulse made from the fall of t3 of the first, which is the
* earliest edge that the lockout takes, so the Y line that the first access used has the least
* time to fall before the other rises. One pulse only, or each access would start the next.
xglitch_delay t3 vss vss vbench vbench t3_late sky130_fd_sc_hd__clkdlybuf4s50_1
xglitch_inv t3_late vss vss vbench vbench t3_late_n sky130_fd_sc_hd__inv_1
xglitch_pulse t3 t3_late_n vss vss vbench vbench glitch_pulse sky130_fd_sc_hd__nor2_1
xglitch_gate glitch_done glitch_pulse glitch_en vss vss vbench vbench glitch sky130_fd_sc_hd__and3b_1
xglitch_once glitch vbench rst_n vss vss vbench vbench glitch_done sky130_fd_sc_hd__dfrtn_1
xglitch_or clk_main glitch vss vss vbench vbench clk sky130_fd_sc_hd__or2_2

* PORT CONTROL AND TIMING
* Reads of row 15, so the word line comes as early as it can, with no predecode change. The
* first access starts from the operating point, which is the settled idle state, with the
* registers holding word 1 of row 15 by .ic, so it switches word.
* The port's reset is held high and its go flop and ready copy are set by .ic, as an edge in
* ACTIVE leaves them, so the first edge after the deck's reset is taken.
xctrl clk vdd vss a0 vdd vdd vdd vdd vss vss vss vss vss vss vss vss
+ so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ vdd vss vdd t1 t2 t3 go ra0 ra1 ra2 ra3 ra4 wlen dummy_start yen pch_n wen sae
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss port_ctrl
xchain go t1 detect t2 t3 vdd vss delay_chain
xdummy dummy_start detect vdd vss dummy_wordline
.ic v(ra0)={vdd} v(ra1)={vdd} v(ra2)={vdd} v(ra3)={vdd} v(ra4)={vdd}
.ic v(xctrl.xgo.a_1108_47)=0 v(xctrl.xready.a_543_47)=0 v(xctrl.xready.a_1283_21)=0

* DECODERS
xrow ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xy ra0 yen y0 y1 vdd vss y_decoder

* COLUMNS
* The columns load pch_n, wen and sae as in the macro. Their bit-lines carry the extracted
* wiring of a column to vss only, because the coupling of the wiring to the word and Y lines is
* already in those lines' loads.
xpre0 bl0 blb0 pch_n vdd precharge
xwd0 bl0 blb0 dq0 wen vdd vss write_driver
xsa0 bl0 blb0 sae so0 sob0 vdd vss sense_amp
cbl0 bl0 vss 30f
cblb0 blb0 vss 30f
xpre1 bl1 blb1 pch_n vdd precharge
xwd1 bl1 blb1 dq1 wen vdd vss write_driver
xsa1 bl1 blb1 sae so1 sob1 vdd vss sense_amp
cbl1 bl1 vss 30f
cblb1 blb1 vss 30f
xpre2 bl2 blb2 pch_n vdd precharge
xwd2 bl2 blb2 dq2 wen vdd vss write_driver
xsa2 bl2 blb2 sae so2 sob2 vdd vss sense_amp
cbl2 bl2 vss 30f
cblb2 blb2 vss 30f
xpre3 bl3 blb3 pch_n vdd precharge
xwd3 bl3 blb3 dq3 wen vdd vss write_driver
xsa3 bl3 blb3 sae so3 sob3 vdd vss sense_amp
cbl3 bl3 vss 30f
cblb3 blb3 vss 30f
xpre4 bl4 blb4 pch_n vdd precharge
xwd4 bl4 blb4 dq4 wen vdd vss write_driver
xsa4 bl4 blb4 sae so4 sob4 vdd vss sense_amp
cbl4 bl4 vss 30f
cblb4 blb4 vss 30f
xpre5 bl5 blb5 pch_n vdd precharge
xwd5 bl5 blb5 dq5 wen vdd vss write_driver
xsa5 bl5 blb5 sae so5 sob5 vdd vss sense_amp
cbl5 bl5 vss 30f
cblb5 blb5 vss 30f
xpre6 bl6 blb6 pch_n vdd precharge
xwd6 bl6 blb6 dq6 wen vdd vss write_driver
xsa6 bl6 blb6 sae so6 sob6 vdd vss sense_amp
cbl6 bl6 vss 30f
cblb6 blb6 vss 30f
xpre7 bl7 blb7 pch_n vdd precharge
xwd7 bl7 blb7 dq7 wen vdd vss write_driver
xsa7 bl7 blb7 sae so7 sob7 vdd vss sense_amp
cbl7 bl7 vss 30f
cblb7 blb7 vss 30f

* PERIPHERY WIRES
* as in the periphery block
cpch_n pch_n vss 9f $ 45 um
cwen wen vss 9f $ 45 um
csae sae vss 9f $ 45 um
cwlen wlen vss 10f $ 50 um along the decoder
cyen yen vss 4f $ 20 um
cdq0 dq0 vss 4f $ 20 um
cso0 so0 vss 4f $ 20 um to the output latch
csob0 sob0 vss 4f
cq0 q0 vss 10f $ 50 um
cdq1 dq1 vss 4f $ 20 um
cso1 so1 vss 4f $ 20 um to the output latch
csob1 sob1 vss 4f
cq1 q1 vss 10f $ 50 um
cdq2 dq2 vss 4f $ 20 um
cso2 so2 vss 4f $ 20 um to the output latch
csob2 sob2 vss 4f
cq2 q2 vss 10f $ 50 um
cdq3 dq3 vss 4f $ 20 um
cso3 so3 vss 4f $ 20 um to the output latch
csob3 sob3 vss 4f
cq3 q3 vss 10f $ 50 um
cdq4 dq4 vss 4f $ 20 um
cso4 so4 vss 4f $ 20 um to the output latch
csob4 sob4 vss 4f
cq4 q4 vss 10f $ 50 um
cdq5 dq5 vss 4f $ 20 um
cso5 so5 vss 4f $ 20 um to the output latch
csob5 sob5 vss 4f
cq5 q5 vss 10f $ 50 um
cdq6 dq6 vss 4f $ 20 um
cso6 so6 vss 4f $ 20 um to the output latch
csob6 sob6 vss 4f
cq6 q6 vss 10f $ 50 um
cdq7 dq7 vss 4f $ 20 um
cso7 so7 vss 4f $ 20 um to the output latch
csob7 sob7 vss 4f
cq7 q7 vss 10f $ 50 um

* WORD-LINE LOADS
* Sixteen X devices of a row on precharged bit-lines, their cell-side nodes lumped, and the
* extracted wiring of bwl15 (15.1 fF). The extraction holds no resistance, so the far pair sees
* the driver's node; the 45 um of metal-1 adds well under 1 ps.
.subckt word_line_load wl bl vss
xx0  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx1  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx2  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx3  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx4  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx5  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx6  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx7  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx8  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx9  bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx10 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx11 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx12 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx13 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx14 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx15 bl wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
ccell cell vss 16f $ sixteen cell-side X nodes
cwire wl vss 15.1f
.ends
xload0  wl0  vdd vss word_line_load
xload1  wl1  vdd vss word_line_load
xload2  wl2  vdd vss word_line_load
xload3  wl3  vdd vss word_line_load
xload4  wl4  vdd vss word_line_load
xload5  wl5  vdd vss word_line_load
xload6  wl6  vdd vss word_line_load
xload7  wl7  vdd vss word_line_load
xload8  wl8  vdd vss word_line_load
xload9  wl9  vdd vss word_line_load
xload10 wl10 vdd vss word_line_load
xload11 wl11 vdd vss word_line_load
xload12 wl12 vdd vss word_line_load
xload13 wl13 vdd vss word_line_load
xload14 wl14 vdd vss word_line_load
xload15 wl15 vdd vss word_line_load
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
* A copy of the clock gate, go register, yen buffer and decoder drives it, so its edges follow
* the corner and the driver sizes. It carries only its wiring, which makes its edges faster than
* in the array. Its clock and reset come from the port under test, so it lines up at every
* corner. It rises on the edge of the second access, so both neighbours of the idle y0 rise
* together. In the third it falls as y0 rises: the clock pin through a delay cell resets it,
* which puts its 50% crossing within 0.1 ns of the 50% crossing of y0 at every corner, where a
* sweep at ss gave the latest settling of y0. In the fourth it rises by itself from pch_n, while
* the word line is high and y0 idle, and sae resets it.
xother_clock pch_n window4 vss vss vbench vbench clock4 sky130_fd_sc_hd__and2_1
xother_or glitch clock4 vss vss vbench vbench clk_other sky130_fd_sc_hd__or2_2
xother_delay clk vss vss vbench vbench clk_late sky130_fd_sc_hd__clkdlybuf4s25_1
xother_reset clk_late window3 sae window4 vss vss vbench vbench reset_other sky130_fd_sc_hd__a22oi_1
xother_reset_and reset_other rst_n vss vss vbench vbench go_reset_other_n sky130_fd_sc_hd__and2_1
xclkin_other vss clk_other vss vss vdd vdd clkr_other sky130_fd_sc_hd__and2b_1 $ as in port_ctrl
xicg_other clkr_other vdd vss vss vdd vdd gclk_other sky130_fd_sc_hd__dlclkp_4 $ as in port_ctrl
cgclk_other gclk_other vss 6f
xgo_other gclk_other vdd go_reset_other_n vss vss vdd vdd go_other sky130_fd_sc_hd__dfrtp_2 $ as in port_ctrl
xyen_other go_other vss vss vdd vdd yen_other sky130_fd_sc_hd__buf_2 $ as in port_ctrl
cyen_other yen_other vss 4f
xy_other vss yen_other y_other y_other_idle vdd vss y_decoder
cy_other y_other vss 338f $ 425 fF less the coupling to y0
cy_other_idle y_other_idle vss 425f

.tran 5p 26n 0 20p
.control
set num_threads=1
save v(vdd) v(clk) v(go) v(t1) v(t3) v(yen) v(wlen) v(wl15) v(y0) v(y1) v(y_other) v(ra0)
run
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata samples.txt v(vdd) v(go) v(wl15) v(y0) v(y1) v(t1) v(yen) v(wlen) v(y_other) v(ra0)
rusage all
.endc
.end
