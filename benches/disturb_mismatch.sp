* disturb_mismatch
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair_drawn.spice
.include $ROOT/spice/dp10_load_drawn.spice
.include $ROOT/spice/dp10_column_wires.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
* The array rail sits 30 mV low. In the disturb bench vdda dips 27 mV at sf when both ports
* switch their Y lines across the whole array, and the slice draws too little to do that itself.
vdda vdda 0 {vdd-0.03}

* INPUT DRIVERS
* Port A reads word 1 of row 15 while port B switches its Y line onto word 1 for a read of
* another row, first on the same edge and then 1.0 ns into A's read.
.param clock_a=0.4n clock_b=0.4n
v_clk_a clk_a_source 0 pwl(0 {vdd} {clock_a} {vdd} {clock_a+50p} 0)
xdrive_clk_a clk_a_source vss vss vbench vbench gclk_a sky130_fd_sc_hd__inv_4
v_clk_b clk_b_source 0 pwl(0 {vdd} {clock_b} {vdd} {clock_b+50p} 0)
xdrive_clk_b clk_b_source vss vss vbench vbench gclk_b sky130_fd_sc_hd__inv_4
v_rst rst_source 0 pwl(0 {vdd} 0.150n {vdd} 0.200n 0)
xdrive_rst rst_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2

* PORT A TIMING
* the gates of port_ctrl that start an access and shape its pulses, with weq low for a read
xgorst_a t3_a rst_n vss vss vdd vdd go_reset_n_a sky130_fd_sc_hd__and2b_1
xgo_a gclk_a vdd go_reset_n_a vss vss vdd vdd go_a sky130_fd_sc_hd__dfrtp_2
xchain_a go_a t1_a detect_a t2_a t3_a vdd vss delay_chain
xt1n_a t1_a vss vss vdd vdd t1_n_a sky130_fd_sc_hd__inv_1
xwlen_a t2_a vdd t3_a t1_n_a vss vss vdd vdd wlen_int_a sky130_fd_sc_hd__a211oi_1
xwlenb_a wlen_int_a vss vss vdd vdd wlen_a sky130_fd_sc_hd__buf_4
xpch_a t3_a t1_a vss vss vdd vdd pch_int_a sky130_fd_sc_hd__and2b_1
xpchb_a pch_int_a vss vss vdd vdd pch_n_a sky130_fd_sc_hd__buf_4
xdummy_a vss vss vss t1_n_a vss vss vdd vdd dummy_int_a sky130_fd_sc_hd__a211oi_1
xdummyb_a dummy_int_a vss vss vdd vdd dummy_start_a sky130_fd_sc_hd__buf_4
xwen_a t3_a t1_a vss vss vss vdd vdd wen_int_a sky130_fd_sc_hd__and3b_1
xwenb_a wen_int_a vss vss vdd vdd wen_a sky130_fd_sc_hd__buf_4
xsae_a vss t2_a vss vss vdd vdd sae_int_a sky130_fd_sc_hd__and2b_1
xsaeb_a sae_int_a vss vss vdd vdd sae_a sky130_fd_sc_hd__buf_4
xyen_a go_a vss vss vdd vdd yen_a sky130_fd_sc_hd__buf_2
xbusy_a go_a t3_a vss vss vdd vdd idle_a sky130_fd_sc_hd__nor2_1
xdummy_row_a dummy_start_a detect_a vdd vss dummy_wordline
xy_a vdd yen_a ay0 ay1 vdd vss y_decoder

* PORT B Y LINES
* B reads another row, so only its Y lines reach the pair. Its go is not cleared within the
* run, which holds by1 up past the end of A's access.
xgo_b gclk_b vdd rst_n vss vss vdd vdd go_b sky130_fd_sc_hd__dfrtp_2
xyen_b go_b vss vss vdd vdd yen_b sky130_fd_sc_hd__buf_2
xy_b vdd yen_b by0 by1 vdd vss y_decoder

* ROW 15 GATE AND DRIVER
* Copied from row 15 of row_decoder with both predecode lines high, so they must change with
* that row. The other 15 rows only load wlen, and leaving them out saves 176 devices.
xrow15_ne row15_n wlen_a row15_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xrow15_nb row15_s1 vdd row15_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_na row15_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_pe row15_n wlen_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pb row15_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pa row15_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xwl15_p awl15 row15_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5
xwl15_n awl15 row15_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1

* COLUMN
xpre_a abl ablb pch_n_a vdd precharge
xwd_a abl ablb vss wen_a vdd vss write_driver
xsa_a abl ablb sae_a so_a sob_a vdd vss sense_amp
xpre_b bbl bblb vss vdd precharge
c_so_a so_a vss 4f
c_sob_a sob_a vss 4f

* NEIGHBOUR COLUMN
* The next pair's abl runs beside abl, and that column reads a 0 while bit 0 reads a 1, so its
* abl falls as abl stays high. Its row-15 tile is a load tile, whose storage nodes on vss pull
* both of its lines down, a little faster than a cell would. Its B lines sit at vdd.
xpre_next abl_next ablb_next pch_n_a vdd precharge
xwd_next abl_next ablb_next vss wen_a vdd vss write_driver
xsa_next abl_next ablb_next sae_a so_next sob_next vdd vss sense_amp
c_so_next so_next vss 4f
c_sob_next sob_next vss 4f
xtile_next abl_next ablb_next vdd vdd awl15 vss ay0 ay1 by0 by1 vdda vdd vss dp10_load_drawn

* ROW-15 PAIR
xpair abl ablb bbl bblb awl15 vss ay0 ay1 by0 by1 vdda vdd vss dp10_pair_drawn

* LOADS OF THE REST OF THE ARRAY
* The wiring is Magic's extraction of the drawn array, and the devices are those of the
* schematic tiles. From dp10_load_drawn at sf, each tile adds 0.211 fF of junction to a
* bit-line, 0.53 fF of gate to a word line and 1.09 fF to a Y line. Per column, 4.35 fF of
* precharge gates, 4.2 fF of sense amplifier on sae and 9.6 fF of write driver on wen (fs).
xwires abl ablb bbl bblb awl15 vss ay0 ay1 by0 by1 vdda vdd vss dp10_column_wires
xwires_next abl_next ablb_next vdd vdd awl15 vss ay0 ay1 by0 by1 vdda vdd vss dp10_column_wires
c_next abl abl_next 9.79f
c_abl abl vss 3.2f $ rows 0 to 14
c_ablb ablb vss 3.2f
c_bbl bbl vss 3.2f
c_bblb bblb vss 3.2f
c_abl_next abl_next vss 3.2f
c_ablb_next ablb_next vss 3.2f
c_awl15 awl15 vss 17.4f $ the extracted line and six more pairs
c_ay0 ay0 vss 389f $ the extracted line and 126 more tiles
c_ay1 ay1 vss 325f
c_by0 by0 vss 324f
c_by1 by1 vss 342f
c_ay ay0 ay1 131f
c_by by0 by1 148f
c_ayby ay1 by0 87f
c_pch_n_a pch_n_a vss 35f $ 45 um and six more columns
c_wen_a wen_a vss 67f
c_sae_a sae_a vss 34f
c_wlen_a wlen_a vss 37f $ 50 um along the decoder and the gates of 15 rows
c_yen_a yen_a vss 4f $ 20 um
c_yen_b yen_b vss 4f

* PRESET
* Word 0 holds 0 and word 1 holds 1, and all four internal nodes sit at the level that pulls
* word 1 hardest: 0 V against its 1 and vdd against its 0. Both runs start from this preset, so
* A's nodes also start against word 1 in the second run, where the disturb bench has them left
* with word 1 by A's first read.
.ic v(xpair.xcell0.q)=0 v(xpair.xcell1.q)={vdd}
.ic v(xpair.ta)=0 v(xpair.ca)={vdd} v(xpair.tb)=0 v(xpair.cb)={vdd}

.options klu
.tran 10p 3.2n 0 40p
.control
set num_threads=1
save v(vdd) v(awl15) v(ay1) v(by1) v(abl) v(ablb) v(xpair.ta) v(xpair.ca) v(xpair.tb) v(xpair.cb) v(xpair.xcell0.q) v(xpair.xcell0.qn) v(xpair.xcell1.q) v(xpair.xcell1.qn)
let flipped = 0
let low_mv = 10000

* BOTH Y LINES ON ONE EDGE, THEN B'S Y LINE INSIDE A'S READ
foreach clock 0.4n 1.4n
  alterparam clock_b = $clock
  reset
  run
  let last = length(v(vdd)) - 1

  * an event whose word line or Y line never rose disturbed nothing, so it counts as an error
  let vtop = 0.9*v(vdd)[0]
  let missed = (vecmax(v(awl15)) lt vtop) + (vecmax(v(by1)) lt vtop)
  let flipped = flipped + missed

  let held0 = v(xpair.xcell0.qn) - v(xpair.xcell0.q)
  let held1 = v(xpair.xcell1.q) - v(xpair.xcell1.qn)
  foreach cell 0 1
    let trace = held$cell
    let flipped = flipped + (trace[last] lt 0)
    let lowest = 1e3*vecmin(trace)
    if lowest lt low_mv
      let low_mv = lowest
    end
  end
  destroy
end
echo "hold_mv = $&low_mv"
echo "errors = $&flipped"
rusage all
.endc
.end
