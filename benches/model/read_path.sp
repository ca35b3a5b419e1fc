* model block run: one port's read and write path with lumped array loads
* port_ctrl, the delay chain, the dummy row, the row and Y decoders and eight columns of one
* port, as in the periphery block. The array is replaced by lumped loads: the extracted wiring
* of awl15, ay0, ay1, abl7 and ablb7 (coupling counted to vss), the gates that each line
* drives, and one real pair on row 15 of column 7. The first access writes a 1 into word 0 of
* that pair, the second reads it back.
vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* every source passes a kit inverter, so each pin sees a real edge and source impedance
v_clk clk_source 0 pwl(0 {vdd} 2.0n {vdd} 2.05n 0 5.0n 0 5.05n {vdd} 12.0n {vdd} 12.05n 0 15.0n 0 15.05n {vdd})
xdrive_clk clk_source vss vss vbench vbench clk sky130_fd_sc_hd__inv_2
v_we we_source 0 pwl(0 0 6.0n 0 6.05n {vdd})
xdrive_we we_source vss vss vbench vbench we sky130_fd_sc_hd__inv_2

* PORT CONTROL AND TIMING
* Row 15, word 0, bit 7 written with 1. The go flop and the ready copy are set by .ic, as an
* edge in ACTIVE leaves them, and the registers already hold the address.
xctrl clk vdd we vss vdd vdd vdd vdd vss vss vss vss vss vss vss vdd
+ so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ vdd vss vdd t1 t2 t3 go ra0 ra1 ra2 ra3 ra4 wlen dummy_start yen pch_n wen sae
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss port_ctrl
xchain go t1 detect t2 t3 vdd vss delay_chain
xdummy dummy_start detect vdd vss dummy_wordline
.ic v(ra0)=0 v(ra1)={vdd} v(ra2)={vdd} v(ra3)={vdd} v(ra4)={vdd}
.ic v(xctrl.xgo.a_1108_47)=0 v(xctrl.xready.a_543_47)=0 v(xctrl.xready.a_1283_21)=0
.ic v(xpair.xcell0.q)=0 v(xpair.xcell1.q)=0 v(xctrl.ql7)=0

* DECODERS
xrow ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xy ra0 yen y0 y1 vdd vss y_decoder

* COLUMNS
.subckt column bl blb pch_n wen sae dq so sob vdd vss
xpre bl blb pch_n vdd precharge
xwd bl blb dq wen vdd vss write_driver
xsa bl blb sae so sob vdd vss sense_amp
.ends
xcol0 bl0 blb0 pch_n wen sae dq0 so0 sob0 vdd vss column
xcol1 bl1 blb1 pch_n wen sae dq1 so1 sob1 vdd vss column
xcol2 bl2 blb2 pch_n wen sae dq2 so2 sob2 vdd vss column
xcol3 bl3 blb3 pch_n wen sae dq3 so3 sob3 vdd vss column
xcol4 bl4 blb4 pch_n wen sae dq4 so4 sob4 vdd vss column
xcol5 bl5 blb5 pch_n wen sae dq5 so5 sob5 vdd vss column
xcol6 bl6 blb6 pch_n wen sae dq6 so6 sob6 vdd vss column
xcol7 bl7 blb7 pch_n wen sae dq7 so7 sob7 vdd vss column

* PERIPHERY WIRES
* as in the periphery block
cpch_n pch_n vss 9f $ 45 um
cwen wen vss 9f $ 45 um
csae sae vss 9f $ 45 um
cwlen wlen vss 10f $ 50 um along the decoder
cyen yen vss 4f $ 20 um
cdq7 dq7 vss 4f $ 20 um
cso7 so7 vss 4f $ 20 um to the output latch
csob7 sob7 vss 4f
cq7 q7 vss 10f $ 50 um
xload_q7 q7 vss vss vbench vbench q7_load sky130_fd_sc_hd__inv_1 $ the access bench's pin load
cpin_q7 q7 vss 10f

* BIT-LINES
* column 7 carries the real pair and the X devices of the other 15 rows; the other columns
* carry only the wiring, since they set no timing of column 7. The real pair brings its tile's
* estimated wiring too (dp10_wires: 0.8 fF a bit-line, 1.1 fF of word line, 0.8 fF a Y line),
* counted on top of the extracted lines, which errs slow by about 3% of a bit-line.
.subckt bit_line_rows bl vss
xx0  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx1  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx2  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx3  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx4  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx5  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx6  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx7  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx8  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx9  bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx10 bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx11 bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx12 bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx13 bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx14 bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
ccell cell vss 15f $ fifteen cell-side X nodes
.ends
xpair bl7 blb7 vdd vdd wl15 vss y0 y1 vss vss vdd vdd vss dp10_pair
xrows_t bl7 vss bit_line_rows
xrows_c blb7 vss bit_line_rows
cbl7 bl7 vss {c_bl_t_ff * 1f}
cblb7 blb7 vss {c_bl_c_ff * 1f}
cbl0 bl0 vss {c_bl_t_ff * 1f}
cblb0 blb0 vss {c_bl_c_ff * 1f}
cbl1 bl1 vss {c_bl_t_ff * 1f}
cblb1 blb1 vss {c_bl_c_ff * 1f}
cbl2 bl2 vss {c_bl_t_ff * 1f}
cblb2 blb2 vss {c_bl_c_ff * 1f}
cbl3 bl3 vss {c_bl_t_ff * 1f}
cblb3 blb3 vss {c_bl_c_ff * 1f}
cbl4 bl4 vss {c_bl_t_ff * 1f}
cblb4 blb4 vss {c_bl_c_ff * 1f}
cbl5 bl5 vss {c_bl_t_ff * 1f}
cblb5 blb5 vss {c_bl_c_ff * 1f}
cbl6 bl6 vss {c_bl_t_ff * 1f}
cblb6 blb6 vss {c_bl_c_ff * 1f}

* WORD LINES
* the accessed line drives the X devices of pairs 0 to 6 besides the real pair; the others
* carry their wiring only, as they stay low
.subckt word_line_pairs wl vss
xx0  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx1  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx2  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx3  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx4  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx5  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx6  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx7  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx8  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx9  vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx10 vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx11 vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx12 vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx13 vdd wl cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
ccell cell vss 14f $ fourteen cell-side X nodes
.ends
xwl15_pairs wl15 vss word_line_pairs
cwl15 wl15 vss {c_wl_ff * 1f}
cwl0 wl0 vss {c_wl_ff * 1f}
cwl1 wl1 vss {c_wl_ff * 1f}
cwl2 wl2 vss {c_wl_ff * 1f}
cwl3 wl3 vss {c_wl_ff * 1f}
cwl4 wl4 vss {c_wl_ff * 1f}
cwl5 wl5 vss {c_wl_ff * 1f}
cwl6 wl6 vss {c_wl_ff * 1f}
cwl7 wl7 vss {c_wl_ff * 1f}
cwl8 wl8 vss {c_wl_ff * 1f}
cwl9 wl9 vss {c_wl_ff * 1f}
cwl10 wl10 vss {c_wl_ff * 1f}
cwl11 wl11 vss {c_wl_ff * 1f}
cwl12 wl12 vss {c_wl_ff * 1f}
cwl13 wl13 vss {c_wl_ff * 1f}
cwl14 wl14 vss {c_wl_ff * 1f}

* Y LINES
* The 256 Y-device gates of a line as one device of their summed width: with source and drain
* on vss only the gate area and overlap load the line, and both scale with width.
xgates_y0 vss y0 vss vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 as=0 ad=0 ps=0 pd=0
xgates_y1 vss y1 vss vss sky130_fd_pr__nfet_01v8 w=107.52 l=0.15 as=0 ad=0 ps=0 pd=0
cy0 y0 vss {c_y0_ff * 1f}
cy1 y1 vss {c_y1_ff * 1f}

.tran 5p 22n 0 20p
.control
set num_threads=1
save v(vdd) v(clk) v(go) v(wl15) v(sae) v(so7) v(sob7) v(q7) v(t3) v(bl7) v(blb7) v(xpair.xcell0.q) v(y0) v(y1)
run

* MEASURES
let half = v(vdd)[0] / 2
let settled = 0.9 * v(vdd)[0]
* write: the word line at 50% to the cell flipped
meas tran wl_write when v(wl15)=$&half rise=1
meas tran cell_flip when v(xpair.xcell0.q)=$&half rise=1
* read: each term from the end of the one before, clock pin to dout settled at 90%
meas tran clk_edge when v(clk)=$&half rise=1 td=10n
meas tran go_edge when v(go)=$&half rise=1 td=10n
meas tran wl_rise when v(wl15)=$&half rise=1 td=10n
meas tran sae_edge when v(sae)=$&half rise=1 td=10n
meas tran so_edge when v(so7)=$&half rise=1 td=10n
meas tran dout_edge when v(q7)=$&settled rise=1 td=10n
* A read's word line ends at the latch enable, earlier than a write's at t3, so the window that
* collisions use is taken from the write's line.
meas tran go_write when v(go)=$&half rise=1
meas tran wl_fall when v(wl15)=$&half fall=1
meas tran t3_fall when v(t3)=$&half fall=1 td=10n
let split = v(bl7) - v(blb7)
meas tran split_v find split at=$&sae_edge
let t_flip_ns = (cell_flip - wl_write) * 1e9
let t_clk_ns = (go_edge - clk_edge) * 1e9
let t_sae_ns = (sae_edge - go_edge) * 1e9
let t_sense_ns = (so_edge - sae_edge) * 1e9
let t_out_ns = (dout_edge - so_edge) * 1e9
let t_wl_ns = (wl_rise - go_edge) * 1e9
let t_wl_off_ns = (wl_fall - go_write) * 1e9
let t_idle_ns = (t3_fall - go_edge) * 1e9
let split_mv = split_v * 1e3
print t_flip_ns t_clk_ns t_sae_ns t_sense_ns t_out_ns t_wl_ns t_wl_off_ns t_idle_ns split_mv
rusage all
.endc
.end
