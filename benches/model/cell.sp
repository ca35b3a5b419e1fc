* model block run: read current of one cell
* The pair of row 15 reads a 0 from word 0 through port A's X and Y devices. The bit-line is
* held halfway down the split that the sense amplifier needs, so the current is the mean over
* the development; the other port is idle with its lines precharged.
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd - split_min_mv * 0.5e-3}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
vy0 y0 0 {vdd}
vbbl bbl 0 {vdd}
vbblb bblb 0 {vdd}
xpair bl blb bbl bblb wl vss y0 vss vss vss vdd vdd vss dp10_pair
.ic v(xpair.xcell0.q)=0 v(xpair.xcell1.q)=0

.tran 10p 2n
.control
set num_threads=1
run
let i_bl = -1e6 * i(vbl)
meas tran i_cell_ua avg i_bl from=1n to=2n
print i_cell_ua
rusage all
.endc
.end
