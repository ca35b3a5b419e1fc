* row_decoder
.subckt row_decoder a1 a2 a3 a4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* Every PMOS that holds off the full supply in retention is high-Vt and about 1.5x wide. A 0.15 um standard PMOS
* leaks about 0.2 uA/um at ff and 125 C, which made this block the largest retention load.

* ADDRESS COMPLEMENTS
xa1_p a1_n a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ two NAND2 inputs and 2 um
xa1_n a1_n a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xa2_p a2_n a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xa1_p
xa2_n a2_n a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xa1_n
xa3_p a3_n a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xa1_p
xa3_n a3_n a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xa1_n
xa4_p a4_n a4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xa1_p
xa4_n a4_n a4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xa1_n

* PREDECODE A2 A1
xpre12_0_nx pre12_0_n a1_n pre12_0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ stack of two, 2x the minimum
xpre12_0_ny pre12_0_s a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_0_px pre12_0_n a1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ deselected line falls as fast as the selected one rises
xpre12_0_py pre12_0_n a2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_0_p pre12_0 pre12_0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ four NAND3 inputs and 15 fF of line
xpre12_0_n pre12_0 pre12_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ falls with the rise of xpre12_0_p
xpre12_1_nx pre12_1_n a1 pre12_1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_1_ny pre12_1_s a2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_1_px pre12_1_n a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_1_py pre12_1_n a2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_1_p pre12_1 pre12_1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre12_1_n pre12_1 pre12_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n
xpre12_2_nx pre12_2_n a1_n pre12_2_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_2_ny pre12_2_s a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_2_px pre12_2_n a1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_2_py pre12_2_n a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_2_p pre12_2 pre12_2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre12_2_n pre12_2 pre12_2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n
xpre12_3_nx pre12_3_n a1 pre12_3_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_3_ny pre12_3_s a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre12_3_px pre12_3_n a1 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_3_py pre12_3_n a2 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre12_3_p pre12_3 pre12_3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre12_3_n pre12_3 pre12_3_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n

* PREDECODE A4 A3
xpre34_0_nx pre34_0_n a3_n pre34_0_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_0_ny pre34_0_s a4_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_0_px pre34_0_n a3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_0_py pre34_0_n a4_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_0_p pre34_0 pre34_0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre34_0_n pre34_0 pre34_0_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n
xpre34_1_nx pre34_1_n a3 pre34_1_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_1_ny pre34_1_s a4_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_1_px pre34_1_n a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_1_py pre34_1_n a4_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_1_p pre34_1 pre34_1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre34_1_n pre34_1 pre34_1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n
xpre34_2_nx pre34_2_n a3_n pre34_2_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_2_ny pre34_2_s a4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_2_px pre34_2_n a3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_2_py pre34_2_n a4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_2_p pre34_2 pre34_2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre34_2_n pre34_2 pre34_2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n
xpre34_3_nx pre34_3_n a3 pre34_3_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_3_ny pre34_3_s a4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_nx
xpre34_3_px pre34_3_n a3 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_3_py pre34_3_n a4 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xpre12_0_px
xpre34_3_p pre34_3 pre34_3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ as xpre12_0_p
xpre34_3_n pre34_3 pre34_3_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpre12_0_n

* ROW GATES AND WORD-LINE DRIVERS
xrow0_ne row0_n wlen row0_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ stack of three, 3x the minimum
xrow0_nb row0_s1 pre34_0 row0_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ wider than xrow0_ne for the larger driver gate, wlen load unchanged
xrow0_na row0_s2 pre12_0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow0_pe row0_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ word-line fall, driver gate in 0.1 ns at ss
xrow0_pb row0_n pre34_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow0_pa row0_n pre12_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl0_p wl0 row0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ 30 fF word line, 10-90 rise in 0.2 ns at ss
xwl0_n wl0 row0_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ fall as fast as the rise

xrow1_ne row1_n wlen row1_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow1_nb row1_s1 pre34_0 row1_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow1_na row1_s2 pre12_1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow1_pe row1_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow1_pb row1_n pre34_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow1_pa row1_n pre12_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl1_p wl1 row1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl1_n wl1 row1_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow2_ne row2_n wlen row2_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow2_nb row2_s1 pre34_0 row2_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow2_na row2_s2 pre12_2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow2_pe row2_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow2_pb row2_n pre34_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow2_pa row2_n pre12_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl2_p wl2 row2_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl2_n wl2 row2_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow3_ne row3_n wlen row3_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow3_nb row3_s1 pre34_0 row3_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow3_na row3_s2 pre12_3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow3_pe row3_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow3_pb row3_n pre34_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow3_pa row3_n pre12_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl3_p wl3 row3_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl3_n wl3 row3_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow4_ne row4_n wlen row4_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow4_nb row4_s1 pre34_1 row4_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow4_na row4_s2 pre12_0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow4_pe row4_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow4_pb row4_n pre34_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow4_pa row4_n pre12_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl4_p wl4 row4_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl4_n wl4 row4_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow5_ne row5_n wlen row5_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow5_nb row5_s1 pre34_1 row5_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow5_na row5_s2 pre12_1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow5_pe row5_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow5_pb row5_n pre34_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow5_pa row5_n pre12_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl5_p wl5 row5_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl5_n wl5 row5_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow6_ne row6_n wlen row6_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow6_nb row6_s1 pre34_1 row6_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow6_na row6_s2 pre12_2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow6_pe row6_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow6_pb row6_n pre34_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow6_pa row6_n pre12_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl6_p wl6 row6_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl6_n wl6 row6_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow7_ne row7_n wlen row7_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow7_nb row7_s1 pre34_1 row7_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow7_na row7_s2 pre12_3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow7_pe row7_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow7_pb row7_n pre34_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow7_pa row7_n pre12_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl7_p wl7 row7_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl7_n wl7 row7_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow8_ne row8_n wlen row8_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow8_nb row8_s1 pre34_2 row8_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow8_na row8_s2 pre12_0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow8_pe row8_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow8_pb row8_n pre34_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow8_pa row8_n pre12_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl8_p wl8 row8_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl8_n wl8 row8_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow9_ne row9_n wlen row9_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow9_nb row9_s1 pre34_2 row9_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow9_na row9_s2 pre12_1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow9_pe row9_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow9_pb row9_n pre34_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow9_pa row9_n pre12_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl9_p wl9 row9_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl9_n wl9 row9_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow10_ne row10_n wlen row10_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow10_nb row10_s1 pre34_2 row10_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow10_na row10_s2 pre12_2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow10_pe row10_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow10_pb row10_n pre34_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow10_pa row10_n pre12_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl10_p wl10 row10_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl10_n wl10 row10_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow11_ne row11_n wlen row11_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow11_nb row11_s1 pre34_2 row11_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow11_na row11_s2 pre12_3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow11_pe row11_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow11_pb row11_n pre34_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow11_pa row11_n pre12_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl11_p wl11 row11_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl11_n wl11 row11_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow12_ne row12_n wlen row12_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow12_nb row12_s1 pre34_3 row12_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow12_na row12_s2 pre12_0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow12_pe row12_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow12_pb row12_n pre34_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow12_pa row12_n pre12_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl12_p wl12 row12_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl12_n wl12 row12_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow13_ne row13_n wlen row13_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow13_nb row13_s1 pre34_3 row13_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow13_na row13_s2 pre12_1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow13_pe row13_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow13_pb row13_n pre34_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow13_pa row13_n pre12_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl13_p wl13 row13_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl13_n wl13 row13_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow14_ne row14_n wlen row14_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow14_nb row14_s1 pre34_3 row14_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow14_na row14_s2 pre12_2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow14_pe row14_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow14_pb row14_n pre34_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow14_pa row14_n pre12_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl14_p wl14 row14_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl14_n wl14 row14_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

xrow15_ne row15_n wlen row15_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xrow0_ne
xrow15_nb row15_s1 pre34_3 row15_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow15_na row15_s2 pre12_3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xrow0_nb
xrow15_pe row15_n wlen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow15_pb row15_n pre34_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xrow15_pa row15_n pre12_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xrow0_pe
xwl15_p wl15 row15_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5.46 l=0.15 as=1.583 ad=1.583 ps=11.5 pd=11.5 $ as xwl0_p
xwl15_n wl15 row15_n vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xwl0_n

* WIRE LOADS
ca1 a1 vss 2f $ 10 um from the register
ca2 a2 vss 2f
ca3 a3 vss 2f
ca4 a4 vss 2f
cpre12_0 pre12_0 vss 15f $ 75 um along the 16 rows
cpre12_1 pre12_1 vss 15f
cpre12_2 pre12_2 vss 15f
cpre12_3 pre12_3 vss 15f
cpre34_0 pre34_0 vss 15f
cpre34_1 pre34_1 vss 15f
cpre34_2 pre34_2 vss 15f
cpre34_3 pre34_3 vss 15f
.ends
