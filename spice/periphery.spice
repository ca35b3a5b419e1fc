* periphery
.subckt periphery clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 q0 q1 q2 q3 q4 q5 q6 q7 ready retain rst_n
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 y0 y1 vdd vss

* CONTROL AND TIMING
xctrl clk en we a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7
+ so0 so1 so2 so3 so4 so5 so6 so7 sob0 sob1 sob2 sob3 sob4 sob5 sob6 sob7
+ ready retain rst_n t1 t2 t3 go ra0 ra1 ra2 ra3 ra4 wlen dummy_start yen pch_n wen sae
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss port_ctrl
xchain go t1 detect t2 t3 vdd vss delay_chain
xdummy dummy_start detect vdd vss dummy_wordline

* DECODERS
xrow ra1 ra2 ra3 ra4 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xy ra0 yen y0 y1 vdd vss y_decoder

* COLUMNS
xpre0 bl0 blb0 pch_n vdd precharge
xwd0 bl0 blb0 dq0 wen vdd vss write_driver
xsa0 bl0 blb0 sae so0 sob0 vdd vss sense_amp
xpre1 bl1 blb1 pch_n vdd precharge
xwd1 bl1 blb1 dq1 wen vdd vss write_driver
xsa1 bl1 blb1 sae so1 sob1 vdd vss sense_amp
xpre2 bl2 blb2 pch_n vdd precharge
xwd2 bl2 blb2 dq2 wen vdd vss write_driver
xsa2 bl2 blb2 sae so2 sob2 vdd vss sense_amp
xpre3 bl3 blb3 pch_n vdd precharge
xwd3 bl3 blb3 dq3 wen vdd vss write_driver
xsa3 bl3 blb3 sae so3 sob3 vdd vss sense_amp
xpre4 bl4 blb4 pch_n vdd precharge
xwd4 bl4 blb4 dq4 wen vdd vss write_driver
xsa4 bl4 blb4 sae so4 sob4 vdd vss sense_amp
xpre5 bl5 blb5 pch_n vdd precharge
xwd5 bl5 blb5 dq5 wen vdd vss write_driver
xsa5 bl5 blb5 sae so5 sob5 vdd vss sense_amp
xpre6 bl6 blb6 pch_n vdd precharge
xwd6 bl6 blb6 dq6 wen vdd vss write_driver
xsa6 bl6 blb6 sae so6 sob6 vdd vss sense_amp
xpre7 bl7 blb7 pch_n vdd precharge
xwd7 bl7 blb7 dq7 wen vdd vss write_driver
xsa7 bl7 blb7 sae so7 sob7 vdd vss sense_amp

* WIRE LOADS
* control lines run across the eight 5.6 um columns, data lines down from the registers
cpch_n pch_n vss 9f $ 45 um
cwen wen vss 9f $ 45 um
csae sae vss 9f $ 45 um
cwlen wlen vss 10f $ 50 um along the decoder
cyen yen vss 4f $ 20 um
cdq0 dq0 vss 4f $ 20 um
cdq1 dq1 vss 4f $ 20 um
cdq2 dq2 vss 4f $ 20 um
cdq3 dq3 vss 4f $ 20 um
cdq4 dq4 vss 4f $ 20 um
cdq5 dq5 vss 4f $ 20 um
cdq6 dq6 vss 4f $ 20 um
cdq7 dq7 vss 4f $ 20 um
cso0 so0 vss 4f $ 20 um to the output latch
csob0 sob0 vss 4f
cso1 so1 vss 4f $ 20 um to the output latch
csob1 sob1 vss 4f
cso2 so2 vss 4f $ 20 um to the output latch
csob2 sob2 vss 4f
cso3 so3 vss 4f $ 20 um to the output latch
csob3 sob3 vss 4f
cso4 so4 vss 4f $ 20 um to the output latch
csob4 sob4 vss 4f
cso5 so5 vss 4f $ 20 um to the output latch
csob5 sob5 vss 4f
cso6 so6 vss 4f $ 20 um to the output latch
csob6 sob6 vss 4f
cso7 so7 vss 4f $ 20 um to the output latch
csob7 sob7 vss 4f
.ends
