.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
