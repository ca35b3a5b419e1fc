* power_random_seed
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair.spice
.include $ROOT/build/spice/array.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/port_ctrl.spice
.include $ROOT/build/spice/tiadp10_seq.spice
.include $ROOT/spice/tiadp10.spice
.include $ROOT/build/records/power_random_seed.stim.spice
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
