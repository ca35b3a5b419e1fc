* sense_amp
.subckt sense_amp bl blb sae out outn vdd vss
* BIT-LINE ISOLATION
xiso_bl  sense_t sae bl  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ latch node follows bl while sae is low
xiso_blb sense_c sae blb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ matches xiso_bl

* TAIL ENABLE
* The tail waits two stages behind sae, so the isolation devices are off before the latch
* evaluates. The first stage has a high trip point, because the margin is thinnest at ff, 125 C,
* where the isolation PMOS has its lowest threshold.
xfire1_p fire_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ strong pull-up, trips late on the sae rise
xfire1_n fire_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak long pull-down, L=0.5 for 20 ps behind the isolation at ff, 125 C, where |vth| of the isolation PMOS is lowest
xfire2_p fire fire_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.89 l=0.15 as=0.548 ad=0.548 ps=4.36 pd=4.36 $ drives the 2 um tail gate, high Vt because it holds off the supply in retention
xfire2_n fire fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum

* LATCH
xlatch_pt sense_t sense_c vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long like the NMOS pair for matching
xlatch_pc sense_c sense_t vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches xlatch_pt
xlatch_nt sense_t sense_c tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.6 um2 for about 9 mV offset sigma
xlatch_nc sense_c sense_t tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches xlatch_nt

* TAIL
xtail tail fire vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ resolves 120 mV in 0.22 ns at ss

* OUTPUT BUFFERS
* The pull-ups are high Vt, 1.5 times as wide for the same drive, because both hold off the
* full supply between reads and in retention, where a standard PMOS leaks about 0.2 uA/um hot.
xout_p  out  sense_c vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.89 l=0.15 as=0.548 ad=0.548 ps=4.36 pd=4.36 $ only the rising edge is timed
xout_n  out  sense_c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, falls at reset
xoutn_p outn sense_t vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1.89 l=0.15 as=0.548 ad=0.548 ps=4.36 pd=4.36 $ matches xout_p for equal latch loads
xoutn_n outn sense_t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ matches xout_n

* WIRE
c_sense_t sense_t vss 0.6f $ 3 um
c_sense_c sense_c vss 0.6f $ 3 um
c_tail    tail    vss 0.4f $ 2 um
c_fire_n  fire_n  vss 0.2f $ 1 um
c_fire    fire    vss 0.2f $ 1 um
.ends
