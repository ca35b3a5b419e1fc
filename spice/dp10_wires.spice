* dp10_wires
.subckt dp10_wires abl ablb bbl bblb awl bwl ay0 ay1 by0 by1 ta ca tb cb vss
* tile 5.6 um wide and 4.6 um tall; track order abl ablb vss bbl bblb vss ay0 ay1 by0 by1
cta ta vss 0.3f $ 1.5 um internal strap
cca ca vss 0.3f
ctb tb vss 0.3f
ccb cb vss 0.3f
cabl  abl  vss 0.8f $ 4.6 um of bit-line
cablb ablb vss 0.8f
cbbl  bbl  vss 0.8f
cbblb bblb vss 0.8f
cacpl abl  ablb 0.15f $ same-port neighbours
cbcpl bbl  bblb 0.15f
cxcpl ablb bbl  0.03f $ residual coupling past the vss shield
cay0 ay0 vss 0.8f $ 4.6 um of Y line
cay1 ay1 vss 0.8f
cby0 by0 vss 0.8f
cby1 by1 vss 0.8f
cycpl bblb ay0 0.03f $ residual coupling past the vss shield
cawl awl vss 1.1f $ 5.6 um of word line
cbwl bwl vss 1.1f
cwcpl awl bwl 0.1f
.ends
