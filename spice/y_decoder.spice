* y_decoder
.subckt y_decoder a0 yen y0 y1 vdd vss

* Every PMOS that holds off the full supply in retention is high-Vt and about 1.5x wide, as in the row decoder.

* ADDRESS COMPLEMENT
xa0_p a0_n a0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ one NAND3 input
xa0_n a0_n a0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* Y0 GATE AND DRIVER
xy0_ne y0_n yen y0_s1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.609 ps=4.78 pd=4.78 $ stack of three into the driver gate
xy0_na y0_s1 a0_n y0_s2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ wider than xy0_ne for the larger driver gate, yen load unchanged
xy0_nl y0_s2 y1_low vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as xy0_na
xy0_pe y0_n yen vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ driver gate up fast, the break edge
xy0_pa y0_n a0_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pe
xy0_pl y0_n y1_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pe
xy0_p y0 y0_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 200 fF, 10-90 rise in 0.5 ns at ss
xy0_n y0 y0_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ fast break
xy0_sp y0_low y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ strong pull-up, low trip point
xy0_sn y0_low y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak pull-down, low trip point

* Y1 GATE AND DRIVER
xy1_ne y1_n yen y1_s1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 as=0.609 ad=0.609 ps=4.78 pd=4.78 $ as xy0_ne
xy1_na y1_s1 a0 y1_s2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as xy0_na
xy1_nl y1_s2 y0_low vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58 $ as xy0_na
xy1_pe y1_n yen vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pe
xy1_pa y1_n a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pe
xy1_pl y1_n y0_low vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ as xy0_pe
xy1_p y1 y1_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ as xy0_p
xy1_n y1 y1_n vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ as xy0_n
xy1_sp y1_low y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xy0_sp
xy1_sn y1_low y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xy0_sn

* WIRE LOADS
ca0 a0 vss 2f $ 10 um from the register
cy0_low y0_low vss 1f $ 5 um
cy1_low y1_low vss 1f
.ends
