* two levels of a made-up macro
.subckt top a y vdd vss
xinv a mid vdd vss inverter
xbuf mid y vdd
+ vss inverter
cwire mid vss 2f $ 10 um
.ends

.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pull-up
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkeep y vss vss vdd vdd y_keep sky130_fd_sc_hd__inv_1
.ends
