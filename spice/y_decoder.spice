* y_decoder
.subckt y_decoder a0 yen y0 y1 vdd vss

* Every PMOS that holds off the full supply in retention is high-Vt and about 1.5x wide, as in the row decoder.

* ADDRESS COMPLEMENT
* a0 is registered on the same gclk edge as go, so the NAND of the last access must be turned
* off through these inverters before yen rises. The register therefore drives one inverter only.
xa0_p a0_n a0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ light load on the register, a0_n settles ahead of yen
xa0_n a0_n a0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ as xa0_p
xa0b_p a0_b a0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ drives the y1 NAND inputs in place of the register
xa0b_n a0_b a0_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xa0b_p

* Y0 GATE AND DRIVER
xy0_ne y0_n yen y0_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.870 ad=0.870 ps=6.58 pd=6.58 $ stack of three into the 56 um driver gate, scaled with the driver; every micron loads yen
xy0_na y0_s1 a0_n y0_s2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 $ wider than xy0_ne, limited by the a0_n fall
xy0_nl y0_s2 y1_low vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 as=2.436 ad=2.436 ps=17.38 pd=17.38 $ interlock input, loads neither yen nor a0
xy0_pe y0_n yen vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ driver gate up fast, the break edge
xy0_pa y0_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ switches only while yen is low, kept small
xy0_pl y0_n y1_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pa
xy0_p y0 y0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 as=11.600 ad=11.600 ps=80.58 pd=80.58 $ 425 fF of wiring and 256 Y gates, settled 0.13 ns ahead of the word line at ff, -40 C; its gate is charged every access, so no wider
xy0_n y0 y0_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.640 ad=4.640 ps=32.58 pd=32.58 $ holds the idle line near 0.1 V when both neighbours rise at ff, and breaks fast
xy0_sp y0_low y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ strong pull-up, low trip point
xy0_sn y0_low y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak pull-down, low trip point

* Y1 GATE AND DRIVER
xy1_ne y1_n yen y1_s1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.870 ad=0.870 ps=6.58 pd=6.58 $ as xy0_ne
xy1_na y1_s1 a0_b y1_s2 vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 as=1.044 ad=1.044 ps=7.78 pd=7.78 $ as xy0_na
xy1_nl y1_s2 y0_low vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 as=2.436 ad=2.436 ps=17.38 pd=17.38 $ as xy0_nl
xy1_pe y1_n yen vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ as xy0_pe
xy1_pa y1_n a0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pa
xy1_pl y1_n y0_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pa
xy1_p y1 y1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=40 l=0.15 as=11.600 ad=11.600 ps=80.58 pd=80.58 $ as xy0_p
xy1_n y1 y1_n vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.640 ad=4.640 ps=32.58 pd=32.58 $ as xy0_n
xy1_sp y1_low y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xy0_sp
xy1_sn y1_low y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xy0_sn

* WIRE LOADS
ca0 a0 vss 2f $ 10 um from the register
ca0_n a0_n vss 1f $ 5 um
ca0_b a0_b vss 1f
cy0_low y0_low vss 1f $ 5 um
cy1_low y1_low vss 1f
.ends
