* unit_pmos_leakage
vdd vdd 0 {vdd}
vss vss 0 0

* OFF CURRENT
* gate at the source, full supply across the channel, drain current read in a zero-volt source
xoff_std   off_std   vdd vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff_long  off_long  vdd vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff_hvt   off_hvt   vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff_nfet  off_nfet  vss vss vss sky130_fd_pr__nfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
voff_std  off_std  0 0
voff_long off_long 0 0
voff_hvt  off_hvt  0 0
voff_nfet off_nfet 0 {vdd}

* ON CURRENT
* gate at vss, drain at half the supply
xon_std  on_std  vss vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon_long on_long vss vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon_hvt  on_hvt  vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
von_std  on_std  0 {vdd/2}
von_long on_long 0 {vdd/2}
von_hvt  on_hvt  0 {vdd/2}

.op
.control
set num_threads=1
run
let off_std_na = abs(i(voff_std))*1e9
let off_long_na = abs(i(voff_long))*1e9
let off_hvt_na = abs(i(voff_hvt))*1e9
let off_nfet_na = abs(i(voff_nfet))*1e9
let on_std_ua = abs(i(von_std))*1e6
let on_long_ua = abs(i(von_long))*1e6
let on_hvt_ua = abs(i(von_hvt))*1e6
echo "off_std_na = $&off_std_na"
echo "off_long_na = $&off_long_na"
echo "off_hvt_na = $&off_hvt_na"
echo "off_nfet_na = $&off_nfet_na"
echo "on_std_ua = $&on_std_ua"
echo "on_long_ua = $&on_long_ua"
echo "on_hvt_ua = $&on_hvt_ua"
.endc
.end
