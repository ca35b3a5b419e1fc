* sense
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair_drawn.spice
.include $ROOT/spice/dp10_load_drawn.spice
.include $ROOT/spice/dp10_column_wires.spice
.include $ROOT/spice/port_ctrl.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* INPUT DRIVERS
* each source is inverted by a kit inverter, which gives the pin a real edge and source impedance.
* Both clocks make an idle edge after reset, which loads ready into the port's synchroniser.
v_a0_a a0_a_source 0 pwl(0.000000n {vdd})
xdrive_a0_a a0_a_source vss vss vbench vbench a0_a sky130_fd_sc_hd__inv_2
v_a0_b a0_b_source 0 pwl(0.000000n {vdd} 3.000000n {vdd} 3.050000n 0)
xdrive_a0_b a0_b_source vss vss vbench vbench a0_b sky130_fd_sc_hd__inv_2
v_clk_a clk_a_source 0 pwl(0.000000n {vdd} 1.500000n {vdd} 1.550000n 0 2.500000n 0 2.550000n {vdd} 4.400000n {vdd} 4.450000n 0 7.400000n 0 7.450000n {vdd} 14.100000n {vdd} 14.150000n 0 17.100000n 0 17.150000n {vdd} 23.800000n {vdd} 23.850000n 0 26.800000n 0 26.850000n {vdd} 45.400000n {vdd} 45.450000n 0 48.400000n 0 48.450000n {vdd} 55.500000n {vdd} 55.550000n 0 58.500000n 0 58.550000n {vdd} 65.600000n {vdd} 65.650000n 0 68.600000n 0 68.650000n {vdd} 75.700000n {vdd} 75.750000n 0 78.700000n 0 78.750000n {vdd} 85.800000n {vdd} 85.850000n 0 88.800000n 0 88.850000n {vdd} 95.900000n {vdd} 95.950000n 0 98.900000n 0 98.950000n {vdd} 106.000000n {vdd} 106.050000n 0 109.000000n 0 109.050000n {vdd})
xdrive_clk_a clk_a_source vss vss vbench vbench clk_a sky130_fd_sc_hd__inv_2
v_clk_b clk_b_source 0 pwl(0.000000n {vdd} 1.500000n {vdd} 1.550000n 0 2.500000n 0 2.550000n {vdd} 5.000000n {vdd} 5.050000n 0 8.000000n 0 8.050000n {vdd} 15.000000n {vdd} 15.050000n 0 18.000000n 0 18.050000n {vdd} 25.000000n {vdd} 25.050000n 0 28.000000n 0 28.050000n {vdd} 35.000000n {vdd} 35.050000n 0 38.000000n 0 38.050000n {vdd} 45.000000n {vdd} 45.050000n 0 48.000000n 0 48.050000n {vdd} 55.000000n {vdd} 55.050000n 0 58.000000n 0 58.050000n {vdd} 65.000000n {vdd} 65.050000n 0 68.000000n 0 68.050000n {vdd} 75.000000n {vdd} 75.050000n 0 78.000000n 0 78.050000n {vdd} 85.000000n {vdd} 85.050000n 0 88.000000n 0 88.050000n {vdd} 95.000000n {vdd} 95.050000n 0 98.000000n 0 98.050000n {vdd} 105.000000n {vdd} 105.050000n 0 106.000000n 0 106.050000n {vdd})
xdrive_clk_b clk_b_source vss vss vbench vbench clk_b_main sky130_fd_sc_hd__inv_2
v_d0_a d0_a_source 0 pwl(0.000000n {vdd} 2.400000n {vdd} 2.450000n 0)
xdrive_d0_a d0_a_source vss vss vbench vbench d0_a sky130_fd_sc_hd__inv_2
v_d0_b d0_b_source 0 pwl(0.000000n {vdd} 33.000000n {vdd} 33.050000n 0 43.000000n 0 43.050000n {vdd})
xdrive_d0_b d0_b_source vss vss vbench vbench d0_b sky130_fd_sc_hd__inv_2
v_en_a en_a_source 0 pwl(0.000000n {vdd} 2.400000n {vdd} 2.450000n 0 27.800000n 0 27.850000n {vdd} 43.400000n {vdd} 43.450000n 0 110.000000n 0 110.050000n {vdd})
xdrive_en_a en_a_source vss vss vbench vbench en_a sky130_fd_sc_hd__inv_2
v_en_b en_b_source 0 pwl(0.000000n {vdd} 3.000000n {vdd} 3.050000n 0)
xdrive_en_b en_b_source vss vss vbench vbench en_b sky130_fd_sc_hd__inv_2
v_we_a we_a_source 0 pwl(0.000000n {vdd} 2.400000n {vdd} 2.450000n 0)
xdrive_we_a we_a_source vss vss vbench vbench we_a sky130_fd_sc_hd__inv_2
v_we_b we_b_source 0 pwl(0.000000n {vdd} 33.000000n {vdd} 33.050000n 0 43.000000n 0 43.050000n {vdd})
xdrive_we_b we_b_source vss vss vbench vbench we_b sky130_fd_sc_hd__inv_2
v_rst rst_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdrive_rst rst_source vss vss vbench vbench rst_n sky130_fd_sc_hd__inv_2
v_glitch glitch_source 0 pwl(0 {vdd} 106.500000n {vdd} 106.550000n 0)
xdrive_glitch glitch_source vss vss vbench vbench glitch_en sky130_fd_sc_hd__inv_2

* GLITCH EDGE AT THE FALL OF T3
* a pulse of about 0.5 ns starts as t3_b falls and is ored into clk_b in the last access only,
* whose own clock is 1 ns high so the pulse makes a separate edge at every corner
xglitch_delay t3_b vss vss vbench vbench t3_late sky130_fd_sc_hd__clkdlybuf4s50_1
xglitch_inv t3_late vss vss vbench vbench t3_late_n sky130_fd_sc_hd__inv_1
xglitch_pulse t3_b t3_late_n vss vss vbench vbench glitch_pulse sky130_fd_sc_hd__nor2_1
xglitch_gate glitch_done glitch_pulse glitch_en vss vss vbench vbench glitch sky130_fd_sc_hd__and3b_1
* one glitch only, or each access it starts would start the next at its own t3 fall
xglitch_once glitch vbench rst_n vss vss vbench vbench glitch_done sky130_fd_sc_hd__dfrtn_1
xglitch_or clk_b_main glitch vss vss vbench vbench clk_b sky130_fd_sc_hd__or2_2

* PORT B CONTROL
xctrl_b clk_b en_b we_b a0_b vdd vdd vdd vdd d0_b vss vss vss vss vss vss vss
+ so_b vss vss vss vss vss vss vss sob_b vss vss vss vss vss vss vss
+ vdd vss rst_n t1_b t2_b t3_b go_b ra0_b ra1_b ra2_b ra3_b ra4_b wlen_b dummy_start_b yen_b pch_n_b wen_b sae_b
+ dq0_b dq1_b dq2_b dq3_b dq4_b dq5_b dq6_b dq7_b q0_b q1_b q2_b q3_b q4_b q5_b q6_b q7_b vdd vss port_ctrl
xchain_b go_b t1_b detect_b t2_b t3_b vdd vss delay_chain
xdummy_b dummy_start_b detect_b vdd vss dummy_wordline
xrow_b ra1_b ra2_b ra3_b ra4_b wlen_b bwl0 bwl1 bwl2 bwl3 bwl4 bwl5 bwl6 bwl7 bwl8 bwl9 bwl10 bwl11 bwl12 bwl13 bwl14 bwl15 vdd vss row_decoder
xy_b ra0_b yen_b by0 by1 vdd vss y_decoder

* PORT B COLUMNS
xpre_b0 bbl bblb pch_n_b vdd precharge
xwd_b0 bbl bblb dq0_b wen_b vdd vss write_driver
xsa_b0 bbl bblb sae_b so_b sob_b vdd vss sense_amp
* the other seven columns load the control lines; their bit-lines carry the row-15 tile and the junctions of 15 rows
xpre_b1 bbl1 bblb1 pch_n_b vdd precharge
xwd_b1 bbl1 bblb1 dq1_b wen_b vdd vss write_driver
xsa_b1 bbl1 bblb1 sae_b so1_b sob1_b vdd vss sense_amp
c_bbl1 bbl1 vss 3.8f
c_bblb1 bblb1 vss 3.8f
c_so1_b so1_b vss 4f
c_sob1_b sob1_b vss 4f
xpre_b2 bbl2 bblb2 pch_n_b vdd precharge
xwd_b2 bbl2 bblb2 dq2_b wen_b vdd vss write_driver
xsa_b2 bbl2 bblb2 sae_b so2_b sob2_b vdd vss sense_amp
c_bbl2 bbl2 vss 3.8f
c_bblb2 bblb2 vss 3.8f
c_so2_b so2_b vss 4f
c_sob2_b sob2_b vss 4f
xpre_b3 bbl3 bblb3 pch_n_b vdd precharge
xwd_b3 bbl3 bblb3 dq3_b wen_b vdd vss write_driver
xsa_b3 bbl3 bblb3 sae_b so3_b sob3_b vdd vss sense_amp
c_bbl3 bbl3 vss 3.8f
c_bblb3 bblb3 vss 3.8f
c_so3_b so3_b vss 4f
c_sob3_b sob3_b vss 4f
xpre_b4 bbl4 bblb4 pch_n_b vdd precharge
xwd_b4 bbl4 bblb4 dq4_b wen_b vdd vss write_driver
xsa_b4 bbl4 bblb4 sae_b so4_b sob4_b vdd vss sense_amp
c_bbl4 bbl4 vss 3.8f
c_bblb4 bblb4 vss 3.8f
c_so4_b so4_b vss 4f
c_sob4_b sob4_b vss 4f
xpre_b5 bbl5 bblb5 pch_n_b vdd precharge
xwd_b5 bbl5 bblb5 dq5_b wen_b vdd vss write_driver
xsa_b5 bbl5 bblb5 sae_b so5_b sob5_b vdd vss sense_amp
c_bbl5 bbl5 vss 3.8f
c_bblb5 bblb5 vss 3.8f
c_so5_b so5_b vss 4f
c_sob5_b sob5_b vss 4f
xpre_b6 bbl6 bblb6 pch_n_b vdd precharge
xwd_b6 bbl6 bblb6 dq6_b wen_b vdd vss write_driver
xsa_b6 bbl6 bblb6 sae_b so6_b sob6_b vdd vss sense_amp
c_bbl6 bbl6 vss 3.8f
c_bblb6 bblb6 vss 3.8f
c_so6_b so6_b vss 4f
c_sob6_b sob6_b vss 4f
xpre_b7 bbl7 bblb7 pch_n_b vdd precharge
xwd_b7 bbl7 bblb7 dq7_b wen_b vdd vss write_driver
xsa_b7 bbl7 bblb7 sae_b so7_b sob7_b vdd vss sense_amp
c_bbl7 bbl7 vss 3.8f
c_bblb7 bblb7 vss 3.8f
c_so7_b so7_b vss 4f
c_sob7_b sob7_b vss 4f
c_pch_n_b pch_n_b vss 9f $ 45 um
c_wen_b wen_b vss 9f $ 45 um
c_sae_b sae_b vss 9f $ 45 um
c_wlen_b wlen_b vss 10f $ 50 um along the decoder
c_yen_b yen_b vss 4f $ 20 um
c_dq0_b dq0_b vss 4f $ 20 um
c_so_b so_b vss 4f $ 20 um to the output latch
c_sob_b sob_b vss 4f
xload_q0_b q0_b vss vss vbench vbench q0_b_load sky130_fd_sc_hd__inv_1
c_q0_b q0_b vss 10f $ 50 um

* PORT A CONTROL
xctrl_a clk_a en_a we_a a0_a vdd vdd vdd vdd d0_a vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss rst_n t1_a t2_a t3_a go_a ra0_a ra1_a ra2_a ra3_a ra4_a wlen_a dummy_start_a yen_a pch_n_a wen_a sae_a
+ dq0_a dq1_a dq2_a dq3_a dq4_a dq5_a dq6_a dq7_a q0_a q1_a q2_a q3_a q4_a q5_a q6_a q7_a vdd vss port_ctrl
xchain_a go_a t1_a detect_a t2_a t3_a vdd vss delay_chain
xdummy_a dummy_start_a detect_a vdd vss dummy_wordline
xrow_a ra1_a ra2_a ra3_a ra4_a wlen_a awl0 awl1 awl2 awl3 awl4 awl5 awl6 awl7 awl8 awl9 awl10 awl11 awl12 awl13 awl14 awl15 vdd vss row_decoder
xy_a ra0_a yen_a ay0 ay1 vdd vss y_decoder

* PORT A COLUMNS
xpre_a0 abl ablb pch_n_a vdd precharge
xwd_a0 abl ablb dq0_a wen_a vdd vss write_driver
* the other seven columns load the control lines; their bit-lines carry the row-15 tile and the junctions of 15 rows
xpre_a1 abl1 ablb1 pch_n_a vdd precharge
xwd_a1 abl1 ablb1 dq1_a wen_a vdd vss write_driver
c_abl1 abl1 vss 3.8f
c_ablb1 ablb1 vss 3.8f
xpre_a2 abl2 ablb2 pch_n_a vdd precharge
xwd_a2 abl2 ablb2 dq2_a wen_a vdd vss write_driver
c_abl2 abl2 vss 3.8f
c_ablb2 ablb2 vss 3.8f
xpre_a3 abl3 ablb3 pch_n_a vdd precharge
xwd_a3 abl3 ablb3 dq3_a wen_a vdd vss write_driver
c_abl3 abl3 vss 3.8f
c_ablb3 ablb3 vss 3.8f
xpre_a4 abl4 ablb4 pch_n_a vdd precharge
xwd_a4 abl4 ablb4 dq4_a wen_a vdd vss write_driver
c_abl4 abl4 vss 3.8f
c_ablb4 ablb4 vss 3.8f
xpre_a5 abl5 ablb5 pch_n_a vdd precharge
xwd_a5 abl5 ablb5 dq5_a wen_a vdd vss write_driver
c_abl5 abl5 vss 3.8f
c_ablb5 ablb5 vss 3.8f
xpre_a6 abl6 ablb6 pch_n_a vdd precharge
xwd_a6 abl6 ablb6 dq6_a wen_a vdd vss write_driver
c_abl6 abl6 vss 3.8f
c_ablb6 ablb6 vss 3.8f
xpre_a7 abl7 ablb7 pch_n_a vdd precharge
xwd_a7 abl7 ablb7 dq7_a wen_a vdd vss write_driver
c_abl7 abl7 vss 3.8f
c_ablb7 ablb7 vss 3.8f
c_pch_n_a pch_n_a vss 9f $ 45 um
c_wen_a wen_a vss 9f $ 45 um
c_sae_a sae_a vss 9f $ 45 um
c_wlen_a wlen_a vss 10f $ 50 um along the decoder
c_yen_a yen_a vss 4f $ 20 um
c_dq0_a dq0_a vss 4f $ 20 um
xload_q0_a q0_a vss vss vbench vbench q0_a_load sky130_fd_sc_hd__inv_1
c_q0_a q0_a vss 10f $ 50 um

* COLUMN
* the real pair sits on row 15, load tiles on rows 0 to 14
xpair abl ablb bbl bblb awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_pair_drawn
xtile0 abl ablb bbl bblb awl0 bwl0 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile1 abl ablb bbl bblb awl1 bwl1 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile2 abl ablb bbl bblb awl2 bwl2 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile3 abl ablb bbl bblb awl3 bwl3 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile4 abl ablb bbl bblb awl4 bwl4 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile5 abl ablb bbl bblb awl5 bwl5 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile6 abl ablb bbl bblb awl6 bwl6 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile7 abl ablb bbl bblb awl7 bwl7 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile8 abl ablb bbl bblb awl8 bwl8 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile9 abl ablb bbl bblb awl9 bwl9 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile10 abl ablb bbl bblb awl10 bwl10 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile11 abl ablb bbl bblb awl11 bwl11 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile12 abl ablb bbl bblb awl12 bwl12 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile13 abl ablb bbl bblb awl13 bwl13 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xtile14 abl ablb bbl bblb awl14 bwl14 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn

* REST OF ROW 15
xrow15_1 abl1 ablb1 bbl1 bblb1 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xrow15_2 abl2 ablb2 bbl2 bblb2 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xrow15_3 abl3 ablb3 bbl3 bblb3 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xrow15_4 abl4 ablb4 bbl4 bblb4 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xrow15_5 abl5 ablb5 bbl5 bblb5 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xrow15_6 abl6 ablb6 bbl6 bblb6 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn
xrow15_7 abl7 ablb7 bbl7 bblb7 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_load_drawn

* COLUMN WIRING
* The wiring is Magic's extraction of the drawn array, over 16 rows and the ring rows, with the
* devices of the schematic tiles. Each column carries its whole wiring in one dp10_column_wires,
* which holds no resistance, so where it sits on the line does not matter. Odd pairs are
* mirrored in the drawn array, so bits 1 to 6 face the next pair's true line across 9.79 fF.
* Column 0 is taken as one of them and faces column 1, which port A writes with 0 while it
* writes column 0 with 1, so abl1 falls in every write that leaves abl high. Columns 2 to 5
* pair up the same way, and 6 and 7 stand for the outer bits, whose true line faces the ring.
xwires0 abl ablb bbl bblb awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires1 abl1 ablb1 bbl1 bblb1 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires2 abl2 ablb2 bbl2 bblb2 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires3 abl3 ablb3 bbl3 bblb3 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires4 abl4 ablb4 bbl4 bblb4 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires5 abl5 ablb5 bbl5 bblb5 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires6 abl6 ablb6 bbl6 bblb6 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
xwires7 abl7 ablb7 bbl7 bblb7 awl15 bwl15 ay0 ay1 by0 by1 vdd vdd vss dp10_column_wires
c_next0 abl abl1 9.79f
c_next2 abl2 abl3 9.79f
c_next4 abl4 abl5 9.79f
c_edge6 abl6 vss 9.79f
c_edge7 abl7 vss 9.79f

* REST OF THE WORD AND Y LINES
* Each word line of rows 0 to 14 carries the extracted line and the gates of seven more tiles.
* Row 15 holds all eight tiles, and its coupling to the bit-lines sits in dp10_column_wires.
c_awl0 awl0 vss 19.0f
c_awl1 awl1 vss 19.5f
c_awl2 awl2 vss 19.5f
c_awl3 awl3 vss 19.5f
c_awl4 awl4 vss 19.5f
c_awl5 awl5 vss 19.5f
c_awl6 awl6 vss 19.5f
c_awl7 awl7 vss 19.5f
c_awl8 awl8 vss 19.5f
c_awl9 awl9 vss 19.5f
c_awl10 awl10 vss 19.5f
c_awl11 awl11 vss 19.5f
c_awl12 awl12 vss 19.5f
c_awl13 awl13 vss 19.5f
c_awl14 awl14 vss 19.5f
c_awl15 awl15 vss 11.7f
c_bwl0 bwl0 vss 19.2f
c_bwl1 bwl1 vss 19.2f
c_bwl2 bwl2 vss 19.2f
c_bwl3 bwl3 vss 19.2f
c_bwl4 bwl4 vss 19.2f
c_bwl5 bwl5 vss 19.2f
c_bwl6 bwl6 vss 19.2f
c_bwl7 bwl7 vss 19.2f
c_bwl8 bwl8 vss 19.2f
c_bwl9 bwl9 vss 19.2f
c_bwl10 bwl10 vss 19.2f
c_bwl11 bwl11 vss 19.2f
c_bwl12 bwl12 vss 19.2f
c_bwl13 bwl13 vss 19.2f
c_bwl14 bwl14 vss 19.2f
c_bwl15 bwl15 vss 12.5f
* Each Y line carries the extracted line less its coupling to the eight columns, and the
* gates of 105 more tiles (0.99 fF each at ss). The three couplings between neighbouring Y
* tracks stay coupling, so a rising Y line kicks the one beside it.
c_ay0 ay0 vss 343f
c_ay1 ay1 vss 284f
c_by0 by0 vss 279f
c_by1 by1 vss 301f
c_ay ay0 ay1 131f
c_by by0 by1 148f
c_ayby ay1 by0 87f

* PRESET
* both words hold 0, with the port-B internal nodes against word 1
.ic v(xpair.xcell0.q)=0 v(xpair.xcell1.q)=0
.ic v(xpair.tb)={vdd} v(xpair.cb)=0

.options klu
.tran 20p 119.000000n 0 100p
.control
set num_threads=1
save v(vdd) v(bbl) v(bblb) v(sae_b) v(q0_b) v(t1_b) v(t3_b) v(wlen_b) v(bwl15) v(abl) v(ablb) v(ay0) v(xpair.xcell0.q) v(xpair.xcell1.q) v(xsa_b0.sense_t) v(xsa_b0.sense_c) v(xsa_b0.fire) v(detect_b) v(t2_b) v(pch_n_b) v(by0) v(by1) v(awl15) v(t3_a) v(clk_b) v(clk_a)
save @m.xsa_b0.xiso_blb.msky130_fd_pr__pfet_01v8[vth] @m.xsa_b0.xtail.msky130_fd_pr__nfet_01v8[vth]
run
let vsup = v(vdd)[0]
let half = vsup/2
let split_min = 10
let bit_split = v(bbl)-v(bblb)
let wrong = 0

* SPLIT AT SAE AND RESOLVED VALUE OF EACH READ
* every measure has its own name, so a failed one leaves no earlier value behind
* clka 0.6 ns before clkb, the write's end in the development window, reads 0
meas tran sae0 when v(sae_b)=$&half rise=1 td=5.000n
meas tran split0 find bit_split at=sae0
meas tran dout0 find v(q0_b) at=14.700n
let split = -split0
if split lt split_min
  let split_min = split
end
if abs((dout0 gt half) - 0) gt 0.5
  let wrong = wrong + 1
end
if sae0 gt 15.000e-9
  let wrong = wrong + 1
end
* clka 0.9 ns before clkb, the write's end in the development window, reads 0
meas tran sae1 when v(sae_b)=$&half rise=1 td=15.000n
meas tran split1 find bit_split at=sae1
meas tran dout1 find v(q0_b) at=24.700n
let split = -split1
if split lt split_min
  let split_min = split
end
if abs((dout1 gt half) - 0) gt 0.5
  let wrong = wrong + 1
end
if sae1 gt 25.000e-9
  let wrong = wrong + 1
end
* clka 1.2 ns before clkb, the write's end in the development window, reads 0
meas tran sae2 when v(sae_b)=$&half rise=1 td=25.000n
meas tran split2 find bit_split at=sae2
meas tran dout2 find v(q0_b) at=34.700n
let split = -split2
if split lt split_min
  let split_min = split
end
if abs((dout2 gt half) - 0) gt 0.5
  let wrong = wrong + 1
end
if sae2 gt 35.000e-9
  let wrong = wrong + 1
end
* clka 0.4 ns after clkb, reads 1
meas tran sae3 when v(sae_b)=$&half rise=1 td=45.000n
meas tran split3 find bit_split at=sae3
meas tran dout3 find v(q0_b) at=54.700n
let split = split3
if split lt split_min
  let split_min = split
end
if abs((dout3 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae3 gt 55.000e-9
  let wrong = wrong + 1
end
* clka 0.5 ns after clkb, reads 1
meas tran sae4 when v(sae_b)=$&half rise=1 td=55.000n
meas tran split4 find bit_split at=sae4
meas tran dout4 find v(q0_b) at=64.700n
let split = split4
if split lt split_min
  let split_min = split
end
if abs((dout4 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae4 gt 65.000e-9
  let wrong = wrong + 1
end
* clka 0.6 ns after clkb, reads 1
meas tran sae5 when v(sae_b)=$&half rise=1 td=65.000n
meas tran split5 find bit_split at=sae5
meas tran dout5 find v(q0_b) at=74.700n
let split = split5
if split lt split_min
  let split_min = split
end
if abs((dout5 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae5 gt 75.000e-9
  let wrong = wrong + 1
end
* clka 0.7 ns after clkb, reads 1
meas tran sae6 when v(sae_b)=$&half rise=1 td=75.000n
meas tran split6 find bit_split at=sae6
meas tran dout6 find v(q0_b) at=84.700n
let split = split6
if split lt split_min
  let split_min = split
end
if abs((dout6 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae6 gt 85.000e-9
  let wrong = wrong + 1
end
* clka 0.8 ns after clkb, reads 1
meas tran sae7 when v(sae_b)=$&half rise=1 td=85.000n
meas tran split7 find bit_split at=sae7
meas tran dout7 find v(q0_b) at=94.700n
let split = split7
if split lt split_min
  let split_min = split
end
if abs((dout7 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae7 gt 95.000e-9
  let wrong = wrong + 1
end
* clka 0.9 ns after clkb, reads 1
meas tran sae8 when v(sae_b)=$&half rise=1 td=95.000n
meas tran split8 find bit_split at=sae8
meas tran dout8 find v(q0_b) at=104.700n
let split = split8
if split lt split_min
  let split_min = split
end
if abs((dout8 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae8 gt 105.000e-9
  let wrong = wrong + 1
end
* clka 1.0 ns after clkb, with a glitch edge on clkb at the fall of t3, reads 1
meas tran sae9 when v(sae_b)=$&half rise=1 td=105.000n
meas tran split9 find bit_split at=sae9
meas tran dout9 find v(q0_b) at=118.700n
let split = split9
if split lt split_min
  let split_min = split
end
if abs((dout9 gt half) - 1) gt 0.5
  let wrong = wrong + 1
end
if sae9 gt 115.000e-9
  let wrong = wrong + 1
end

* WRITING PORT'S OUTPUT
* port B reads 0 at 25 ns and writes 1 at 35 ns, and doutb must stay within a quarter of vdd
* of 0 until the read at 45 ns can move it
let hold_peak = vsup
meas tran hold_peak max v(q0_b) from=35.000n to=45.500n
let quarter = vsup/4
if hold_peak gt quarter
  let wrong = wrong + 1
end

* PULSES PER ACCESS
* wlen and t3 must rise once for each rise of t1, so t3 never falls and reopens the word line
let last = length(v(t1_b)) - 1
let before_last = last - 1
let high = v(t1_b) gt half
let later = high[1,$&last]
let earlier = high[0,$&before_last]
let up = later gt earlier
let t1_rises = mean(up)*length(up)
let high = v(wlen_b) gt half
let later = high[1,$&last]
let earlier = high[0,$&before_last]
let up = later gt earlier
let wlen_rises = mean(up)*length(up)
let high = v(t3_b) gt half
let later = high[1,$&last]
let earlier = high[0,$&before_last]
let up = later gt earlier
let t3_rises = mean(up)*length(up)
let extra = abs(wlen_rises - t1_rises) + abs(t3_rises - t1_rises)
let errors = wrong + extra

* ISOLATION AHEAD OF THE TAIL
* Each crossing is taken at the device's own threshold: the isolation PMOS is off once sae is
* |vth| below the higher bit-line, and the tail conducts once fire passes its vth. Both values
* are the devices' vth at the transient's operating point, so they follow the corner and
* temperature of the run. The window of each read ends at the next access, so a tail that does
* not fire in its own access fails the measure instead of reaching the next one.
let vtp_iso = abs(@m.xsa_b0.xiso_blb.msky130_fd_pr__pfet_01v8[vth][0])
let vtn_tail = @m.xsa_b0.xtail.msky130_fd_pr__nfet_01v8[vth][0]
let bit_high = (v(bbl) + v(bblb) + abs(v(bbl) - v(bblb)))/2
let iso_over = v(sae_b) - bit_high + vtp_iso
let tail_over = v(xsa_b0.fire) - vtn_tail
meas tran iso_off0 when iso_over=0 rise=1 from=5.000n to=15.000n
meas tran tail_on0 when tail_over=0 rise=1 from=5.000n to=15.000n
let tail_margin0 = tail_on0 - iso_off0
meas tran iso_off1 when iso_over=0 rise=1 from=15.000n to=25.000n
meas tran tail_on1 when tail_over=0 rise=1 from=15.000n to=25.000n
let tail_margin1 = tail_on1 - iso_off1
meas tran iso_off2 when iso_over=0 rise=1 from=25.000n to=35.000n
meas tran tail_on2 when tail_over=0 rise=1 from=25.000n to=35.000n
let tail_margin2 = tail_on2 - iso_off2
meas tran iso_off3 when iso_over=0 rise=1 from=45.000n to=55.000n
meas tran tail_on3 when tail_over=0 rise=1 from=45.000n to=55.000n
let tail_margin3 = tail_on3 - iso_off3
meas tran iso_off4 when iso_over=0 rise=1 from=55.000n to=65.000n
meas tran tail_on4 when tail_over=0 rise=1 from=55.000n to=65.000n
let tail_margin4 = tail_on4 - iso_off4
meas tran iso_off5 when iso_over=0 rise=1 from=65.000n to=75.000n
meas tran tail_on5 when tail_over=0 rise=1 from=65.000n to=75.000n
let tail_margin5 = tail_on5 - iso_off5
meas tran iso_off6 when iso_over=0 rise=1 from=75.000n to=85.000n
meas tran tail_on6 when tail_over=0 rise=1 from=75.000n to=85.000n
let tail_margin6 = tail_on6 - iso_off6
meas tran iso_off7 when iso_over=0 rise=1 from=85.000n to=95.000n
meas tran tail_on7 when tail_over=0 rise=1 from=85.000n to=95.000n
let tail_margin7 = tail_on7 - iso_off7
meas tran iso_off8 when iso_over=0 rise=1 from=95.000n to=105.000n
meas tran tail_on8 when tail_over=0 rise=1 from=95.000n to=105.000n
let tail_margin8 = tail_on8 - iso_off8
meas tran iso_off9 when iso_over=0 rise=1 from=105.000n to=115.000n
meas tran tail_on9 when tail_over=0 rise=1 from=105.000n to=115.000n
let tail_margin9 = tail_on9 - iso_off9
let tail_margin_min = tail_margin0
if tail_margin1 lt tail_margin_min
  let tail_margin_min = tail_margin1
end
if tail_margin2 lt tail_margin_min
  let tail_margin_min = tail_margin2
end
if tail_margin3 lt tail_margin_min
  let tail_margin_min = tail_margin3
end
if tail_margin4 lt tail_margin_min
  let tail_margin_min = tail_margin4
end
if tail_margin5 lt tail_margin_min
  let tail_margin_min = tail_margin5
end
if tail_margin6 lt tail_margin_min
  let tail_margin_min = tail_margin6
end
if tail_margin7 lt tail_margin_min
  let tail_margin_min = tail_margin7
end
if tail_margin8 lt tail_margin_min
  let tail_margin_min = tail_margin8
end
if tail_margin9 lt tail_margin_min
  let tail_margin_min = tail_margin9
end
let tail_margin_ps = tail_margin_min*1e12
let vtp_iso_mv = vtp_iso*1e3
let vtn_tail_mv = vtn_tail*1e3
let split_mv = split_min*1e3
echo "accesses = $&t1_rises"
echo "split_mv = $&split_mv"
echo "errors = $&errors"
echo "tail_margin_ps = $&tail_margin_ps"
echo "vtp_iso_mv = $&vtp_iso_mv"
echo "vtn_tail_mv = $&vtn_tail_mv"
let hold_mv = hold_peak*1e3
echo "hold_mv = $&hold_mv"
rusage all
.endc
.end
