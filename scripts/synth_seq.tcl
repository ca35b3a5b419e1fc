yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/seq/tiadp10_seq.v
file mkdir build/seq

# Low-power cells carry supply pins that the SPICE conversion cannot tie, and
# probe and delay cells have no place in this logic.
set dont_use {*lpflow* *probe* *clkdly* *dlygate* *dlymetal*}
set dont_use_args {}
foreach pattern $dont_use {
  lappend dont_use_args -dont_use $pattern
}

# READ
read_liberty -lib $liberty
read_slang rtl/tiadp10_seq.sv --top tiadp10_seq
hierarchy -check -top tiadp10_seq

# SYNTHESIS
# The FSM passes stay off because a recoding would put logic between the
# state flip-flops and ready and retain.
synth -top tiadp10_seq -flatten -nofsm
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# CHECKS
check -assert
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-none t:$*
foreach port {ready retain} {
  select -assert-count 1 w:$port %ci1:+\[Q\] t:sky130_fd_sc_hd__dfrtp_* %i
}
tee -o build/seq/tiadp10_seq.stat stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr -nohex -nodec $netlist
