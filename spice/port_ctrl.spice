* port_ctrl
.subckt port_ctrl clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ ready retain rst_n t1 t2 t3 go ra0 ra1 ra2 ra3 ra4 wlen dummy_start yen pch_n wen sae
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* CLOCK BLOCKED IN RETENTION
xclkin retain clk vss vss vdd vdd clkr sky130_fd_sc_hd__and2b_1

* READY SYNCHRONISER
* ready comes from the sequencer's clock. Each rising edge of clkr samples it for the next edge,
* so the flop has a whole cycle to settle before the gate latch closes. A falling-edge sample
* leaves only the low phase, which is too short at ss. Reset and its release come while ready
* is low, where D equals the reset value.
xreadyrst retain rst_n vss vss vdd vdd ready_reset_n sky130_fd_sc_hd__and2b_1
xready clkr ready ready_reset_n vss vss vdd vdd ready_sync sky130_fd_sc_hd__dfrtp_1

* EDGE LOCKOUT
* the gate latch is open while clkr is low, so an edge is taken only if the port was idle
* through the whole low phase before it; a glitch edge during an access never reaches the registers
xbusy go t3 vss vss vdd vdd idle sky130_fd_sc_hd__nor2_1
xtake en ready_sync idle vss vss vdd vdd take sky130_fd_sc_hd__and3_1
xicg clkr take vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_4 $ 15 register clocks
cgclk gclk vss 6f $ 30 um clock spine

* ACCESS START AND SELF RESET
* go ends once t3 is up and stays cleared until the chain has drained, so pulse length never follows the clock
xgorst t3 rst_n vss vss vdd vdd go_reset_n sky130_fd_sc_hd__and2b_1
xgo gclk vdd go_reset_n vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_2 $ chain, decoder enable and five gates

* INPUT REGISTERS
xra0 gclk a0 vss vss vdd vdd ra0 sky130_fd_sc_hd__dfxtp_1
xra1 gclk a1 vss vss vdd vdd ra1 sky130_fd_sc_hd__dfxtp_1
xra2 gclk a2 vss vss vdd vdd ra2 sky130_fd_sc_hd__dfxtp_1
xra3 gclk a3 vss vss vdd vdd ra3 sky130_fd_sc_hd__dfxtp_1
xra4 gclk a4 vss vss vdd vdd ra4 sky130_fd_sc_hd__dfxtp_1
xwe  gclk we vss vss vdd vdd weq sky130_fd_sc_hd__dfxtp_1
xdq0 gclk d0 vss vss vdd vdd dq0 sky130_fd_sc_hd__dfxtp_1
xdq1 gclk d1 vss vss vdd vdd dq1 sky130_fd_sc_hd__dfxtp_1
xdq2 gclk d2 vss vss vdd vdd dq2 sky130_fd_sc_hd__dfxtp_1
xdq3 gclk d3 vss vss vdd vdd dq3 sky130_fd_sc_hd__dfxtp_1
xdq4 gclk d4 vss vss vdd vdd dq4 sky130_fd_sc_hd__dfxtp_1
xdq5 gclk d5 vss vss vdd vdd dq5 sky130_fd_sc_hd__dfxtp_1
xdq6 gclk d6 vss vss vdd vdd dq6 sky130_fd_sc_hd__dfxtp_1
xdq7 gclk d7 vss vss vdd vdd dq7 sky130_fd_sc_hd__dfxtp_1

* PULSE TIMING
* Precharge, write driver and word line all switch at t1, so the bit-lines float only
* from the release of the precharge to the word line.
* A read's word line ends at t2, because the cell current after sae only deepens the bit-line
* swing that the precharge restores. The line takes as long to fall as the sae gate and buffer
* take to rise, so it is down just after sae. A write keeps its word line until t3.
xt1n   t1 vss vss vdd vdd t1_n sky130_fd_sc_hd__inv_1 $ also starts the dummy, so both see one edge
xrd    weq vss vss vdd vdd rd sky130_fd_sc_hd__inv_1
xwlen  t2 rd t3 t1_n vss vss vdd vdd wlen_int sky130_fd_sc_hd__a211oi_1
xwlenb wlen_int vss vss vdd vdd wlen sky130_fd_sc_hd__buf_4 $ 16 word-line NAND inputs
xpch  t3 t1 vss vss vdd vdd pch_int sky130_fd_sc_hd__and2b_1
xpchb pch_int vss vss vdd vdd pch_n sky130_fd_sc_hd__buf_4 $ 24 precharge gates
xwen  t3 t1 weq vss vss vdd vdd wen_int sky130_fd_sc_hd__and3b_1
xwenb wen_int vss vss vdd vdd wen sky130_fd_sc_hd__buf_4 $ 16 write-driver gates

* DUMMY ROW START
* The dummy follows t1 alone and not wlen. Gated by t2 or t3 it would fall as soon as either
* rose, drop t2 and t3 while t1 is still high, and turn the word line on again.
xdummy  vss vss vss t1_n vss vss vdd vdd dummy_int sky130_fd_sc_hd__a211oi_1 $ as xwlen, for equal delay
xdummyb dummy_int vss vss vdd vdd dummy_start sky130_fd_sc_hd__buf_4 $ as xwlenb

* sae stays up until the chain drains, because the fired latch is cut from the bit-lines and holds its outputs
xsae  weq t2 vss vss vdd vdd sae_int sky130_fd_sc_hd__and2b_1
xsaeb sae_int vss vss vdd vdd sae sky130_fd_sc_hd__buf_4 $ 8 sense-amplifier stages
xyen go vss vss vdd vdd yen sky130_fd_sc_hd__buf_2

* OUTPUT LATCHES
* Set-reset latches that take the sense outputs only while sae is high. In a write the isolation
* devices stay on, so the bit-line that the driver pulls low drags a sense node down, and at ff
* that trips the sense output. Gated by sae, dout holds through the port's own write.
xsaeq  weq t2 vss vss vdd vdd sae_q_int sky130_fd_sc_hd__and2b_1 $ own gate, so the sae edge that times the tail keeps its load
xsaeqb sae_q_int vss vss vdd vdd sae_q sky130_fd_sc_hd__buf_2 $ 16 latch enables
csae_q sae_q vss 4f $ 20 um along the latches
xq0  sob0 sae_q qb0 vss vss vdd vdd ql0 sky130_fd_sc_hd__a21oi_1
xqb0 so0  sae_q ql0 vss vss vdd vdd qb0 sky130_fd_sc_hd__a21oi_1
xqd0 ql0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xq1  sob1 sae_q qb1 vss vss vdd vdd ql1 sky130_fd_sc_hd__a21oi_1
xqb1 so1  sae_q ql1 vss vss vdd vdd qb1 sky130_fd_sc_hd__a21oi_1
xqd1 ql1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xq2  sob2 sae_q qb2 vss vss vdd vdd ql2 sky130_fd_sc_hd__a21oi_1
xqb2 so2  sae_q ql2 vss vss vdd vdd qb2 sky130_fd_sc_hd__a21oi_1
xqd2 ql2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xq3  sob3 sae_q qb3 vss vss vdd vdd ql3 sky130_fd_sc_hd__a21oi_1
xqb3 so3  sae_q ql3 vss vss vdd vdd qb3 sky130_fd_sc_hd__a21oi_1
xqd3 ql3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xq4  sob4 sae_q qb4 vss vss vdd vdd ql4 sky130_fd_sc_hd__a21oi_1
xqb4 so4  sae_q ql4 vss vss vdd vdd qb4 sky130_fd_sc_hd__a21oi_1
xqd4 ql4 vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xq5  sob5 sae_q qb5 vss vss vdd vdd ql5 sky130_fd_sc_hd__a21oi_1
xqb5 so5  sae_q ql5 vss vss vdd vdd qb5 sky130_fd_sc_hd__a21oi_1
xqd5 ql5 vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xq6  sob6 sae_q qb6 vss vss vdd vdd ql6 sky130_fd_sc_hd__a21oi_1
xqb6 so6  sae_q ql6 vss vss vdd vdd qb6 sky130_fd_sc_hd__a21oi_1
xqd6 ql6 vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xq7  sob7 sae_q qb7 vss vss vdd vdd ql7 sky130_fd_sc_hd__a21oi_1
xqb7 so7  sae_q ql7 vss vss vdd vdd qb7 sky130_fd_sc_hd__a21oi_1
xqd7 ql7 vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2
.ends
