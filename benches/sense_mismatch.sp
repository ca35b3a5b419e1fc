* sense_mismatch
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair_drawn.spice
.include $ROOT/spice/dp10_column_wires.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* The two reads are one shortest cycle (10 ns) apart, because go stays reset until the first
* access's t3 falls, 6.7 ns after its edge at ss.
v_clk clk_source 0 pwl(0 {vdd} 0.600n {vdd} 0.650n 0 5.600n 0 5.650n {vdd} 10.600n {vdd} 10.650n 0)
xdrive_clk clk_source vss vss vbench vbench gclk sky130_fd_sc_hd__inv_4
v_a0 a0_source 0 pwl(0 {vdd} 10.300n {vdd} 10.350n 0)
xdrive_a0 a0_source vss vss vbench vbench a0 sky130_fd_sc_hd__inv_2
v_rst rst_source 0 pwl(0 {vdd} 0.300n {vdd} 0.350n 0)
xdrive_rst rst_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2

* PORT B TIMING
* the gates of port_ctrl that start an access and shape its pulses, with weq low for a read
xgorst t3 rst_n vss vss vdd vdd go_reset_n sky130_fd_sc_hd__and2b_1
xgo gclk vdd go_reset_n vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_2
xchain go t1 detect t2 t3 vdd vss delay_chain
xt1n t1 vss vss vdd vdd t1_n sky130_fd_sc_hd__inv_1
xwlen t2 vdd t3 t1_n vss vss vdd vdd wlen_int sky130_fd_sc_hd__a211oi_1
xwlenb wlen_int vss vss vdd vdd wlen sky130_fd_sc_hd__buf_4
xpch t3 t1 vss vss vdd vdd pch_int sky130_fd_sc_hd__and2b_1
xpchb pch_int vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_4
xdummy vss vss vss t1_n vss vss vdd vdd dummy_int sky130_fd_sc_hd__a211oi_1
xdummyb dummy_int vss vss vdd vdd dummy_start sky130_fd_sc_hd__buf_4
xwen t3 t1 vss vss vss vdd vdd wen_int sky130_fd_sc_hd__and3b_1
xwenb wen_int vss vss vdd vdd wen sky130_fd_sc_hd__buf_4
xsae vss t2 vss vss vdd vdd sae_int sky130_fd_sc_hd__and2b_1
xsaeb sae_int vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xyen go vss vss vdd vdd yen sky130_fd_sc_hd__buf_2
xbusy go t3 vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xdummy_row dummy_start detect vdd vss dummy_wordline
xy a0 yen by0 by1 vdd vss y_decoder

* ROW 15 GATE AND DRIVER
* Copied from row 15 of row_decoder with both predecode lines high, so they must change with
* that row. The other 15 rows only load wlen, and leaving them out saves 176 devices.
xrow15_ne row15_n wlen row15_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xrow15_nb row15_s1 vdd row15_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_na row15_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xrow15_pe row15_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pb row15_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrow15_pa row15_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xwl15_p bwl15 row15_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5
xwl15_n bwl15 row15_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1

* CONTROL LINE LOADS
* wire as in the sense bench, and the gates of the seven other columns as measured at ss
c_pch_n pch_n vss 37f $ 45 um and seven precharge stages of 4.0 fF
c_sae sae vss 37f $ 45 um and seven sense amplifiers of 4.0 fF
c_wlen wlen vss 36f $ 50 um along the decoder and the gates of 15 rows
c_yen yen vss 4f $ 20 um

* COLUMN
xpre bbl bblb pch_n vdd precharge
xwd bbl bblb vss wen vdd vss write_driver
xsa bbl bblb sae so sob vdd vss sense_amp
xq sob qb ql vss vss vdd vdd sky130_fd_sc_hd__nor2_1
xqb so ql vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
c_so so vss 4f $ 20 um to the output latch
c_sob sob vss 4f

* ROW-15 PAIR
* port A is idle, its bit-lines held by its own precharge
xpair abl ablb bbl bblb vss bwl15 vss vss by0 by1 vdd vdd vss dp10_pair_drawn
xpre_a abl ablb vss vdd precharge

* LOADS OF THE REST OF THE ARRAY
* The wiring is Magic's extraction of the drawn array, and the devices are those of the
* schematic tiles. The junctions of rows 0 to 14 and the gates of the other tiles are from
* dp10_load_drawn at ss: 0.254 fF of bit-line, 0.575 fF of word line and 0.99 fF of Y line.
xwires abl ablb bbl bblb vss bwl15 vss vss by0 by1 vdd vdd vss dp10_column_wires
c_next abl vdd 9.79f $ the next pair's abl, idle and held high by its own precharge
c_bbl bbl vss 3.8f $ rows 0 to 14
c_bblb bblb vss 3.8f
c_abl abl vss 3.8f
c_ablb ablb vss 3.8f
c_bwl15 bwl15 vss 18.9f $ the extracted line and seven more pairs
* A's Y lines are held low here, so by0 carries its coupling to ay1 to ground.
c_by0 by0 vss 401f $ the extracted line and 127 more tiles
c_by1 by1 vss 331f
c_by by0 by1 148f

* PRESET
* word 0 holds 0 and word 1 holds 1, with the internal nodes left by an access of word 1,
* so each read finds them against its own value
.ic v(xpair.xcell0.q)=0 v(xpair.xcell1.q)={vdd}
.ic v(xpair.tb)={vdd} v(xpair.cb)=0

.options klu
.tran 10p 15.5n 0 40p
.control
set num_threads=1
save v(vdd) v(bbl) v(bblb) v(sae) v(so) v(sob) v(t1) v(t3) v(bwl15) v(by0) v(by1) v(xpair.tb) v(xpair.cb) v(xpair.xcell0.q) v(xpair.xcell1.q) v(xsa.sense_t) v(xsa.sense_c) v(gclk) v(go) v(pch_n)
run
let vsup = v(vdd)[0]
let half = vsup/2
let bit_split = v(bbl)-v(bblb)
let latch = v(so)-v(sob)

* READ OF WORD 0, VALUE 0
meas tran sae0 when v(sae)=$&half rise=1 td=1n
meas tran split0 find bit_split at=sae0
let sample0 = sae0 + 0.8n
meas tran latch0 find latch at=sample0

* READ OF WORD 1, VALUE 1
meas tran sae1 when v(sae)=$&half rise=1 td=10.6n
meas tran split1 find bit_split at=sae1
let sample1 = sae1 + 0.8n
meas tran latch1 find latch at=sample1

* FIGURES
let errors = (latch0 gt -half) + (latch1 lt half)
let split_mv = -1e3*split0
if split1 lt -split0
  let split_mv = 1e3*split1
end
echo "split_mv = $&split_mv"
echo "errors = $&errors"
rusage all
.endc
.end
