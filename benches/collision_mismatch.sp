* collision_mismatch
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair_drawn.spice
.include $ROOT/spice/dp10_load_drawn.spice
.include $ROOT/spice/dp10_column_wires.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* Port A writes word 0 of row 15 and port B reads the same word 0.7 ns later, so B's word
* line rises while the cell settles from its flip and stays up after A's has fallen.
.param clock_a=0.4n clock_b=1.1n
v_clk_a clk_a_source 0 pwl(0 {vdd} {clock_a} {vdd} {clock_a+50p} 0)
xdrive_clk_a clk_a_source vss vss vbench vbench gclk_a sky130_fd_sc_hd__inv_4
v_clk_b clk_b_source 0 pwl(0 {vdd} {clock_b} {vdd} {clock_b+50p} 0)
xdrive_clk_b clk_b_source vss vss vbench vbench gclk_b sky130_fd_sc_hd__inv_4
v_rst rst_source 0 pwl(0 {vdd} 0.150n {vdd} 0.200n 0)
xdrive_rst rst_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2

* PORT A TIMING
* the gates of port_ctrl that start an access and shape its pulses, with weq high for a write
xgorst_a t3_a rst_n vss vss vdd vdd go_reset_n_a sky130_fd_sc_hd__and2b_1
xgo_a gclk_a vdd go_reset_n_a vss vss vdd vdd go_a sky130_fd_sc_hd__dfrtp_2
xchain_a go_a t1_a detect_a t2_a t3_a vdd vss delay_chain
xt1n_a t1_a vss vss vdd vdd t1_n_a sky130_fd_sc_hd__inv_1
xwlen_a t2_a vss t3_a t1_n_a vss vss vdd vdd wlen_int_a sky130_fd_sc_hd__a211oi_1
xwlenb_a wlen_int_a vss vss vdd vdd wlen_a sky130_fd_sc_hd__buf_4
xpch_a t3_a t1_a vss vss vdd vdd pch_int_a sky130_fd_sc_hd__and2b_1
xpchb_a pch_int_a vss vss vdd vdd pch_n_a sky130_fd_sc_hd__buf_4
xdummy_a vss vss vss t1_n_a vss vss vdd vdd dummy_int_a sky130_fd_sc_hd__a211oi_1
xdummyb_a dummy_int_a vss vss vdd vdd dummy_start_a sky130_fd_sc_hd__buf_4
xwen_a t3_a t1_a vdd vss vss vdd vdd wen_int_a sky130_fd_sc_hd__and3b_1
xwenb_a wen_int_a vss vss vdd vdd wen_a sky130_fd_sc_hd__buf_4
xsae_a vdd t2_a vss vss vdd vdd sae_int_a sky130_fd_sc_hd__and2b_1
xsaeb_a sae_int_a vss vss vdd vdd sae_a sky130_fd_sc_hd__buf_4
xyen_a go_a vss vss vdd vdd yen_a sky130_fd_sc_hd__buf_2
xbusy_a go_a t3_a vss vss vdd vdd idle_a sky130_fd_sc_hd__nor2_1
xdummy_row_a dummy_start_a detect_a vdd vss dummy_wordline
xy_a vss yen_a ay0 ay1 vdd vss y_decoder

* PORT B TIMING
xgorst_b t3_b rst_n vss vss vdd vdd go_reset_n_b sky130_fd_sc_hd__and2b_1
xgo_b gclk_b vdd go_reset_n_b vss vss vdd vdd go_b sky130_fd_sc_hd__dfrtp_2
xchain_b go_b t1_b detect_b t2_b t3_b vdd vss delay_chain
xt1n_b t1_b vss vss vdd vdd t1_n_b sky130_fd_sc_hd__inv_1
xwlen_b t2_b vdd t3_b t1_n_b vss vss vdd vdd wlen_int_b sky130_fd_sc_hd__a211oi_1
xwlenb_b wlen_int_b vss vss vdd vdd wlen_b sky130_fd_sc_hd__buf_4
xpch_b t3_b t1_b vss vss vdd vdd pch_int_b sky130_fd_sc_hd__and2b_1
xpchb_b pch_int_b vss vss vdd vdd pch_n_b sky130_fd_sc_hd__buf_4
xdummy_b vss vss vss t1_n_b vss vss vdd vdd dummy_int_b sky130_fd_sc_hd__a211oi_1
xdummyb_b dummy_int_b vss vss vdd vdd dummy_start_b sky130_fd_sc_hd__buf_4
xwen_b t3_b t1_b vss vss vss vdd vdd wen_int_b sky130_fd_sc_hd__and3b_1
xwenb_b wen_int_b vss vss vdd vdd wen_b sky130_fd_sc_hd__buf_4
xsae_b vss t2_b vss vss vdd vdd sae_int_b sky130_fd_sc_hd__and2b_1
xsaeb_b sae_int_b vss vss vdd vdd sae_b sky130_fd_sc_hd__buf_4
xyen_b go_b vss vss vdd vdd yen_b sky130_fd_sc_hd__buf_2
xbusy_b go_b t3_b vss vss vdd vdd idle_b sky130_fd_sc_hd__nor2_1
xdummy_row_b dummy_start_b detect_b vdd vss dummy_wordline
xy_b vss yen_b by0 by1 vdd vss y_decoder

* ROW 15 GATES AND DRIVERS
* Copied from row 15 of row_decoder with both predecode lines high, so they must change with
* that row. The other 15 rows only load wlen, and leaving them out saves 176 devices a port.
xrow15_ne_a row15_n_a wlen_a row15_s1_a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xrow15_nb_a row15_s1_a vdd row15_s2_a vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_na_a row15_s2_a vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_pe_a row15_n_a wlen_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pb_a row15_n_a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pa_a row15_n_a vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xwl15_p_a awl15 row15_n_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5
xwl15_n_a awl15 row15_n_a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xrow15_ne_b row15_n_b wlen_b row15_s1_b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xrow15_nb_b row15_s1_b vdd row15_s2_b vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_na_b row15_s2_b vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_pe_b row15_n_b wlen_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pb_b row15_n_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pa_b row15_n_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xwl15_p_b bwl15 row15_n_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5
xwl15_n_b bwl15 row15_n_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1

* COLUMN
* Bit 0 is written from 0 to 1, the slower direction in a two-column run (the cell crossed
* 388 ps after the word line against 291 ps for 1 to 0 at fs).
xpre_a abl ablb pch_n_a vdd precharge
xwd_a abl ablb vdd wen_a vdd vss write_driver
xsa_a abl ablb sae_a so_a sob_a vdd vss sense_amp
xpre_b bbl bblb pch_n_b vdd precharge
xwd_b bbl bblb vss wen_b vdd vss write_driver
xsa_b bbl bblb sae_b so_b sob_b_n vdd vss sense_amp
c_so_a so_a vss 4f
c_sob_a sob_a vss 4f
c_so_b so_b vss 4f
c_sob_b_n sob_b_n vss 4f

* NEIGHBOUR COLUMN
* The next pair's abl runs beside abl, and that column writes 0 while bit 0 writes 1, so its
* abl falls as abl is left high. Its row-15 tile is a load tile and its B lines sit at vdd.
xpre_next abl_next ablb_next pch_n_a vdd precharge
xwd_next abl_next ablb_next vss wen_a vdd vss write_driver
xsa_next abl_next ablb_next sae_a so_next sob_next vdd vss sense_amp
c_so_next so_next vss 4f
c_sob_next sob_next vss 4f
xtile_next abl_next ablb_next vdd vdd awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn

* ROW-15 PAIR
xpair abl ablb bbl bblb awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_pair_drawn

* LOADS OF THE REST OF THE ARRAY
* The wiring is Magic's extraction of the drawn array, and the devices are those of the
* schematic tiles. From dp10_load_drawn at fs, each tile adds 0.267 fF of junction to a
* bit-line, 0.59 fF of gate to a word line and 0.98 fF to a Y line. Per column, 4.35 fF of
* precharge gates, 4.2 fF of sense amplifier on sae and 9.6 fF of write driver on wen.
xwires abl ablb bbl bblb awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires_next abl_next ablb_next vdd vdd awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
c_next abl abl_next 9.79f
c_abl abl vss 4.0f $ rows 0 to 14
c_ablb ablb vss 4.0f
c_bbl bbl vss 4.0f
c_bblb bblb vss 4.0f
c_abl_next abl_next vss 4.0f
c_ablb_next ablb_next vss 4.0f
c_awl15 awl15 vss 17.7f $ the extracted line and six more pairs
c_bwl15 bwl15 vss 18.1f
c_ay0 ay0 vss 375f $ the extracted line and 126 more tiles
c_ay1 ay1 vss 311f
c_by0 by0 vss 310f
c_by1 by1 vss 328f
c_ay ay0 ay1 131f
c_by by0 by1 148f
c_ayby ay1 by0 87f
c_pch_n_a pch_n_a vss 35f $ 45 um and six more columns
c_wen_a wen_a vss 67f
c_sae_a sae_a vss 34f
c_wlen_a wlen_a vss 37f $ 50 um along the decoder and the gates of 15 rows
c_yen_a yen_a vss 4f $ 20 um
c_pch_n_b pch_n_b vss 39f $ 45 um and seven more columns
c_wen_b wen_b vss 76f
c_sae_b sae_b vss 38f
c_wlen_b wlen_b vss 37f
c_yen_b yen_b vss 4f

* PRESET
* word 0 holds 0 and word 1 holds 1, and the internal nodes of both ports follow word 0, so
* every node the write must move starts against it
.ic v(xpair.xcell0.q)=0 v(xpair.xcell1.q)={vdd}
.ic v(xpair.ta)=0 v(xpair.ca)={vdd} v(xpair.tb)=0 v(xpair.cb)={vdd}

.options klu
.tran 10p 3.8n 0 40p
.control
set num_threads=1
save v(vdd) v(awl15) v(bwl15) v(ay0) v(by0) v(abl) v(ablb) v(bbl) v(bblb) v(t3_a) v(t3_b) v(wen_a) v(xpair.xcell0.q) v(xpair.xcell0.qn) v(xpair.xcell1.q) v(xpair.ta) v(xpair.ca) v(xpair.tb) v(xpair.cb)
run
let vsup = v(vdd)[0]
let half = vsup/2
let last = length(v(vdd)) - 1

* TIMING OF THE WRITE
meas tran wl_a_end when v(awl15)=$&half fall=1
meas tran wl_b_end when v(bwl15)=$&half fall=1
meas tran flip when v(xpair.xcell0.q)=$&half rise=1
let margin_ps = 1e12*(wl_a_end - flip)

* CELLS AT THE END
let written = v(xpair.xcell0.q)[last] gt half
let kept = v(xpair.xcell1.q)[last] gt half
* a read of B whose word line never rose met no write, so it counts as an error
let read_seen = vecmax(v(bwl15)) gt 0.9*vsup
let errors = 3 - written - kept - read_seen
echo "margin_ps = $&margin_ps"
echo "errors = $&errors"
rusage all
.endc
.end
