* dp10_column_wires
.subckt dp10_column_wires abl ablb bbl bblb awl bwl ay0 ay1 by0 by1 vdda vdd vss
* Wiring of one column over its 16 rows and the ring rows, from Magic's extraction of the
* drawn array (bit 1, capacitance only). awl and bwl are the word lines of the accessed row.
* The other rows' word lines are held low, so their share goes to vss. The 9.79 fF between abl
* and the next pair's abl is left to the bench, which knows what drives that line.

* PAIR PARTNERS
capair abl  ablb 10.00f
cbpair bbl  bblb 9.72f

* ACROSS THE SHIELD
cxcpl  ablb bbl  0.44f
cxcplb ablb bblb 0.30f

* ABL
cabl_vss  abl vss  5.64f
cabl_vdd  abl vdd  0.91f
cabl_vdda abl vdda 0.63f
cabl_wl   abl awl  0.08f
cabl_ay0  abl ay0  0.32f
cabl_by0  abl by0  0.20f

* ABLB
cablb_vss  ablb vss  19.03f
cablb_vdd  ablb vdd  0.95f
cablb_vdda ablb vdda 0.63f
cablb_wl   ablb awl  0.33f
cablb_ay0  ablb ay0  0.65f
cablb_ay1  ablb ay1  0.11f
cablb_by0  ablb by0  0.66f
cablb_by1  ablb by1  0.10f

* BBL
cbbl_vss  bbl vss  17.28f
cbbl_vdd  bbl vdd  0.80f
cbbl_vdda bbl vdda 0.63f
cbbl_wl   bbl bwl  0.20f
cbbl_ay0  bbl ay0  0.53f
cbbl_ay1  bbl ay1  0.49f
cbbl_by0  bbl by0  0.52f
cbbl_by1  bbl by1  0.49f

* BBLB
cbblb_vss  bblb vss  16.03f
cbblb_vdd  bblb vdd  0.71f
cbblb_vdda bblb vdda 0.63f
cbblb_wl   bblb bwl  0.13f
cbblb_ay0  bblb ay0  0.56f
cbblb_ay1  bblb ay1  0.59f
cbblb_by0  bblb by0  0.53f
cbblb_by1  bblb by1  0.58f
.ends
