* wake_wave
.include $ROOT/spice/dp10_cell.spice
.include $ROOT/spice/dp10_pair.spice
.include $ROOT/build/spice/array.spice
.include $ROOT/spice/periphery.spice
.include $ROOT/spice/port_ctrl.spice
.include $ROOT/build/spice/tiadp10_seq.spice
.include $ROOT/spice/tiadp10.spice
.include $ROOT/build/bench/wake.stim.spice
.options klu

* the wake bench with the port clock saved as well, for the datasheet's waveform
.control
set num_threads=1
save v(clka)
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt v(sleep_req) v(xdut.vdda) v(ready) v(clka) v(douta1)
linearize $checked
wrdata samples.txt $checked
rusage all
.endc
.end
