* unit_precharge
vdd vdd 0 {vdd}
vss vss 0 0

* PRECHARGE CONTROL
vpch pch_in vss pulse(0 {vdd} 1n 20p 20p 4n 10n)
xdrive pch_in vss vss vdd vdd pch_n sky130_fd_sc_hd__inv_2

* BIT-LINE PAIRS AFTER A WRITE EACH WAY
xpre0 bl0 blb0 pch_n vdd precharge
c_bl0  bl0  vss 30f
c_blb0 blb0 vss 30f
xpre1 bl1 blb1 pch_n vdd precharge
c_bl1  bl1  vss 30f
c_blb1 blb1 vss 30f
.ic v(bl0)=0 v(blb0)={vdd} v(bl1)={vdd} v(blb1)=0

.tran 2p 3n
.control
set num_threads=1
run
let vsup = v(vdd)[0]
let half = vsup/2
let restored = vsup-0.05
meas tran pch_start when v(pch_n)=$&half fall=1
meas tran bl0_done when v(bl0)=$&restored rise=1
meas tran blb1_done when v(blb1)=$&restored rise=1
let done = bl0_done
if blb1_done > done
  let done = blb1_done
end
let tpch_ns = (done-pch_start)*1e9
let diff0 = v(bl0)-v(blb0)
let diff1 = v(bl1)-v(blb1)
meas tran split0 find diff0 at=$&done
meas tran split1 find diff1 at=$&done
let split_mv = abs(split0)*1e3
if abs(split1)*1e3 > split_mv
  let split_mv = abs(split1)*1e3
end
echo "tpch_ns = $&tpch_ns"
echo "split_mv = $&split_mv"
.endc
.end
