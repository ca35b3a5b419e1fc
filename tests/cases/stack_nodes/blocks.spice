* nand2, nor2 and a buffer, for the stack-node guesses of scripts/gen_bench.tcl
.subckt nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1 ad=0.1 ps=1 pd=1
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1 ad=0.1 ps=1 pd=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1 ad=0.1 ps=1 pd=1 $ stack node mid
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1 ad=0.1 ps=1 pd=1
.ends
.subckt nor2 a b y vdd vss
xpa upper a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2 ad=0.2 ps=2 pd=2
xpb y b upper vdd
+ sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2 ad=0.2 ps=2 pd=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1 ad=0.1 ps=1 pd=1
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1 ad=0.1 ps=1 pd=1
.ends
.subckt top a b y vdd vss
xfirst a b inner vdd vss nand2
xsecond inner b y vdd vss nor2
xkit inner vss vss vdd vdd kit_only sky130_fd_sc_hd__inv_1
* inner is driven and read, never a stack node
.ends
