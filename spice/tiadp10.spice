* tiadp10
.subckt tiadp10 clka ena wea addra0 addra1 addra2 addra3 addra4 dina0 dina1 dina2 dina3 dina4 dina5 dina6 dina7 douta0 douta1 douta2 douta3 douta4 douta5 douta6 douta7
+ clkb enb web addrb0 addrb1 addrb2 addrb3 addrb4 dinb0 dinb1 dinb2 dinb3 dinb4 dinb5 dinb6 dinb7 doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7
+ clk rst_n sleep_req ready vdd vss

* POWER-DOWN SEQUENCER AND ARRAY RAIL
xseq clk rst_n sleep_req ready retain vdd vss tiadp10_seq
xswitch vdd vdda retain retention_switch

* PORT A
xporta clka ena wea addra0 addra1 addra2 addra3 addra4 dina0 dina1 dina2 dina3 dina4 dina5 dina6 dina7 douta0 douta1 douta2 douta3 douta4 douta5 douta6 douta7 ready retain rst_n
+ abl0 abl1 abl2 abl3 abl4 abl5 abl6 abl7 ablb0 ablb1 ablb2 ablb3 ablb4 ablb5 ablb6 ablb7
+ awl0 awl1 awl2 awl3 awl4 awl5 awl6 awl7 awl8 awl9 awl10 awl11 awl12 awl13 awl14 awl15 ay0 ay1 vdd vss periphery

* PORT B
xportb clkb enb web addrb0 addrb1 addrb2 addrb3 addrb4 dinb0 dinb1 dinb2 dinb3 dinb4 dinb5 dinb6 dinb7 doutb0 doutb1 doutb2 doutb3 doutb4 doutb5 doutb6 doutb7 ready retain rst_n
+ bbl0 bbl1 bbl2 bbl3 bbl4 bbl5 bbl6 bbl7 bblb0 bblb1 bblb2 bblb3 bblb4 bblb5 bblb6 bblb7
+ bwl0 bwl1 bwl2 bwl3 bwl4 bwl5 bwl6 bwl7 bwl8 bwl9 bwl10 bwl11 bwl12 bwl13 bwl14 bwl15 by0 by1 vdd vss periphery

* ARRAY
xarray abl0 abl1 abl2 abl3 abl4 abl5 abl6 abl7 ablb0 ablb1 ablb2 ablb3 ablb4 ablb5 ablb6 ablb7 bbl0 bbl1 bbl2 bbl3 bbl4 bbl5 bbl6 bbl7 bblb0 bblb1 bblb2 bblb3 bblb4 bblb5 bblb6 bblb7
+ awl0 awl1 awl2 awl3 awl4 awl5 awl6 awl7 awl8 awl9 awl10 awl11 awl12 awl13 awl14 awl15 bwl0 bwl1 bwl2 bwl3 bwl4 bwl5 bwl6 bwl7 bwl8 bwl9 bwl10 bwl11 bwl12 bwl13 bwl14 bwl15 ay0 ay1 by0 by1 vdda vdd vss array
.ends
