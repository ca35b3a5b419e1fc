* dp10_cell
.subckt dp10_cell ta ca tb cb ya yb vdda vdd vss
* the two halves are mirror images, so the SNM bench can open the loop between them
xhalf_q  q  qn ta tb ya yb vdda vdd vss dp10_half
xhalf_qn qn q  ca cb ya yb vdda vdd vss dp10_half
.ends
