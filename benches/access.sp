* access
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair.spice
.include $ROOT/spice/dp10_load.spice
.include $ROOT/build/spice/array_crit.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/port_ctrl.spice
.include $ROOT/build/spice/tiadp10_seq.spice
.include $ROOT/build/spice/tiadp10_crit.spice
.include $ROOT/build/bench/access.stim.spice
.options klu

.control
set num_threads=1
run
linearize $checked
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata samples.txt $checked
rusage all
.endc
.end
