* dummy_wordline
.subckt dummy_wordline start detect vdd vss

* ROW SIZES
* Copied from row 15 of row_decoder (xrow15_* and xwl15_*). Change them here together with
* that row, or the sense enable no longer tracks the real word line.
.param gate_n=1.26 stack_n=1.68 gate_p=0.84 driver_p=5.46 driver_n=1.26

* ROW GATE
* the two predecode inputs are tied high, so only start switches the stack
xrow_ne row_n start row_s1 vss sky130_fd_pr__nfet_01v8 w={gate_n} l=0.15 as={0.29*gate_n} ad={0.29*gate_n} ps={2*gate_n+0.58} pd={2*gate_n+0.58} $ as xrow15_ne
xrow_nb row_s1 vdd row_s2 vss sky130_fd_pr__nfet_01v8 w={stack_n} l=0.15 as={0.29*stack_n} ad={0.29*stack_n} ps={2*stack_n+0.58} pd={2*stack_n+0.58} $ as xrow15_nb
xrow_na row_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w={stack_n} l=0.15 as={0.29*stack_n} ad={0.29*stack_n} ps={2*stack_n+0.58} pd={2*stack_n+0.58} $ as xrow15_na
xrow_pe row_n start vdd vdd sky130_fd_pr__pfet_01v8 w={gate_p} l=0.15 as={0.29*gate_p} ad={0.29*gate_p} ps={2*gate_p+0.58} pd={2*gate_p+0.58} $ as xrow15_pe
xrow_pb row_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w={gate_p} l=0.15 as={0.29*gate_p} ad={0.29*gate_p} ps={2*gate_p+0.58} pd={2*gate_p+0.58} $ as xrow15_pb, off, drain load only
xrow_pa row_n vdd vdd vdd sky130_fd_pr__pfet_01v8 w={gate_p} l=0.15 as={0.29*gate_p} ad={0.29*gate_p} ps={2*gate_p+0.58} pd={2*gate_p+0.58} $ as xrow15_pa, off, drain load only

* WORD-LINE DRIVER
xwl_p wl row_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w={driver_p} l=0.15 as={0.29*driver_p} ad={0.29*driver_p} ps={2*driver_p+0.58} pd={2*driver_p+0.58} $ as xwl15_p
xwl_n wl row_n vss vss sky130_fd_pr__nfet_01v8 w={driver_n} l=0.15 as={0.29*driver_n} ad={0.29*driver_n} ps={2*driver_n+0.58} pd={2*driver_n+0.58} $ as xwl15_n

* WORD-LINE LOAD
* 16 X-device gates with source and drain on vss. They invert earlier than the X devices
* of a read row, whose bit-line side is high, so the dummy runs slightly slow.
xx0  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ as xxb_t of dp10_pair
xx1  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71 $ as xxb_c of dp10_pair
xx2  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx3  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx4  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx5  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx6  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx7  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx8  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx9  vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx10 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx11 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx12 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx13 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx14 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
xx15 vss wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.061 ad=0.061 ps=0.71 pd=0.71
cwl wl vss 8.8f $ eight 5.6 um tiles, as cawl of dp10_wires
cwl_cpl wl vss 0.8f $ coupling to the other port's word line, taken as quiet

* FAR-END DETECTOR
* placed beyond bit 7, so it sees the word line after the whole row
xdet_p detect wl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ one chain input
xdet_n detect wl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
cdetect detect vss 6f $ 30 um back to the chain

* START LINE
* start carries only this row gate and a short wire, so the dummy runs 0.11 ns ahead of wlen at
* tt. The 15 row-gate inputs and 50 um of wire that matched its buffer to the wlen buffer drew
* 0.032 mW at 100 MHz on both ports, and the split at sae stays above three times its floor.
cstart start vss 2f $ 10 um from the buffer, placed beside the row decoder
.ends
