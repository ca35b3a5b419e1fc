* model block run: capacitance of the read bit-line
* The bit-line carries the extracted wiring of ablb7 (coupling counted to vss), the X devices
* of 16 rows with their word lines low, and the precharge, write driver and sense amplifier of
* its column, all off. A source moves it 200 mV down; C_bl is the charge over the step.
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd - 0.2} 3n {vdd - 0.2})
xpre blb bl vdd vdd precharge
xwd blb bl vss vss vdd vss write_driver
xsa blb bl vss so sob vdd vss sense_amp
vblb blb 0 {vdd}
cwire bl vss {c_bl_wire_ff * 1f}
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
xx15 bl vss cell vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
vcell cell 0 {vdd}

.tran 10p 3n
.control
set num_threads=1
run
let i_fa = 1e15 * i(vbl)
meas tran charge_fc integ i_fa from=1n to=3n
let c_bl_ff = charge_fc / 0.2
print c_bl_ff
rusage all
.endc
.end
