* array_read
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}

* SENSE-AMPLIFIER END OF THE BIT-LINES
* bit 7 of each port is fed through a zero source that counts the cell current
vabl7 vdd abl7 0
vbbl7 vdd bbl7 0

* ROW 15, WORD 1: PORT A FROM 0.5 NS, PORT B FROM 2.5 NS
* kit buffers give the lines a real edge and source impedance, the largest on the Y lines
v_awl15 awl15_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.0n {vdd} 2.05n 0)
xdrive_awl15 awl15_source vss vss vbench vbench awl15 sky130_fd_sc_hd__buf_8
v_ay1 ay1_source 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.0n {vdd} 2.05n 0)
xdrive_ay1 ay1_source vss vss vbench vbench ay1 sky130_fd_sc_hd__buf_16
v_bwl15 bwl15_source 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.0n {vdd} 4.05n 0)
xdrive_bwl15 bwl15_source vss vss vbench vbench bwl15 sky130_fd_sc_hd__buf_8
v_by1 by1_source 0 pwl(0 0 2.5n 0 2.55n {vdd} 4.0n {vdd} 4.05n 0)
xdrive_by1 by1_source vss vss vbench vbench by1 sky130_fd_sc_hd__buf_16

xarr vdd vdd vdd vdd vdd vdd vdd abl7 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ bbl7 vdd vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ awl15 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss bwl15 vss ay1 vss by1 vdda vdd
+ vss array

* the farthest cell holds 0, so the read pulls from abl7 and bbl7
.ic v(xarr.xr15b7.xcell1.q)=0 v(xarr.xr15b7.xcell1.qn)={vdd}

.tran 10p 4.2n
.control
set num_threads=1
save i(vabl7) i(vbbl7) v(xarr.xr15b7.xcell1.q)
run
meas tran iread_a find i(vabl7) at=1.9n
meas tran iread_b find i(vbbl7) at=3.9n
meas tran q_after find v(xarr.xr15b7.xcell1.q) at=4.2n
let iread_ua = 1e6 * min(iread_a, iread_b)
let iread_a_ua = 1e6 * iread_a
let iread_b_ua = 1e6 * iread_b
echo "iread_a_ua = $&iread_a_ua"
echo "iread_b_ua = $&iread_b_ua"
echo "iread_ua = $&iread_ua"
echo "q_after_v = $&q_after"
rusage all
.endc
.end
