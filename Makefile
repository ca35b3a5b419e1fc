# tiadp10 build and checks
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BENCHES     := pattern same_row offset disturb second_edge collision access retention wake power power_toggle sleep_entry model_ref
CORNER      ?= tt
# A full-array run peaks at 4.2 GB of resident memory, so signoff starts no more runs at once than
# the cores, nor than leave 3 GB free with 1 GB for the system and signoff (four on 8 cores and
# 24 GB, two on 2 cores).
JOBS        ?= $(shell cores=$$(nproc); runs=$$(awk '/^MemTotal:/ {print int(($$2 - 4000000) / 4200000)}' /proc/meminfo); \
                 [ "$$runs" -lt "$$cores" ] || runs=$$cores; [ "$$runs" -ge 1 ] || runs=1; echo $$runs)
SHELL       := /bin/bash
CONFIGS     := $(wildcard signoff/*.toml)
CONFIGS     := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all views layout pex stimuli test test-scripts test-seq signoff sim crossings plots clean power-seeds power-split power-toggle-cases ready-sync-records y-decoder-records sense-records wake-phases seq-flow datasheet-runs datasheet-plots seq-bench seq-reset test-model model-records leakage-record

all: views layout pex stimuli

# VIEWS
views: build/spice/array.spice build/spice/array_crit.spice build/spice/tiadp10_crit.spice build/spice/tiadp10_seq.spice

DRAWN_TILES := spice/dp10_half.spice spice/dp10_cell.spice spice/dp10_pair_drawn.spice spice/dp10_load_drawn.spice

build/spice/array.spice build/spice/array_crit.spice build/spice/drawn/array.spice build/spice/drawn/array_crit.spice: scripts/gen_array.tcl $(DRAWN_TILES)
	tclsh scripts/gen_array.tcl build/spice

# LAYOUT
layout: build/layout/array.gds build/layout/array_crit.gds build/spice/drawn/array.spice

build/layout/array.gds build/layout/array_crit.gds: layout/array.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    layout/array.tcl build/layout > build/layout/magic.log 2>&1
	test -s build/layout/array.gds && test -s build/layout/array_crit.gds

# the netlists that the macro's benches simulate: Magic's extraction through signoff, less the
# dummy ring's transistors that have every terminal on vss. Apart from layout, because the
# layout fault must build for lvs to refuse it.
pex: build/spice/pex/array.spice build/spice/pex/array_crit.spice

build/spice/pex/%.spice: build/layout/%.gds build/spice/drawn/%.spice scripts/drop_shorted.tcl
	mkdir -p build/spice/pex
	signoff extract signoff/$*.toml $*
	tclsh scripts/drop_shorted.tcl build/extracted/$*.spice $@

build/spice/tiadp10_crit.spice: spice/tiadp10.spice
	mkdir -p build/spice
	sed -e '1s/.*/* tiadp10_crit, written by make from spice\/tiadp10.spice/' \
	    -e 's/^\.subckt tiadp10 /.subckt tiadp10_crit /' -e 's/ array$$/ array_crit/' $< > $@

build/seq/tiadp10_seq.v: rtl/tiadp10_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	yosys -q -l build/seq/synth.log -c scripts/synth_seq.tcl

build/spice/tiadp10_seq.spice: build/seq/tiadp10_seq.v scripts/verilog_to_spice.tcl
	mkdir -p build/spice
	tclsh scripts/verilog_to_spice.tcl $< $@

# STIMULI
stimuli: $(BENCHES:%=build/bench/%.stim.spice)

build/bench/%.stim.spice: scripts/gen_bench.tcl build/spice/tiadp10_seq.spice
	tclsh scripts/gen_bench.tcl $* build/bench

# the power_toggle row runs the costliest pattern found within the specification's power
# condition, which has the reader's din toggling as well (note on power)
build/bench/power_toggle.stim.spice: scripts/gen_bench.tcl build/spice/tiadp10_seq.spice
	tclsh scripts/gen_bench.tcl power_toggle build/bench -reader_din 1

# TESTS
test: all test-scripts test-seq test-model signoff

test-scripts:
	tclsh tests/measure/test_measure.tcl
	tclsh tests/bench/test_gen_bench.tcl
	tclsh tests/costs/test_run_costs.tcl
	tclsh tests/costs/test_memory_report.tcl
	tclsh tests/pex/test_drop_shorted.tcl
	tclsh tests/seq/test_verilog_to_spice.tcl
	tclsh tests/split/test_gen_split.tcl
	tclsh tests/model/test_model_bench.tcl
	tclsh tests/plots/test_datasheet_plots.tcl
	tclsh tests/kit/test_check_kit_views.tcl
	tclsh scripts/check_kit_views.tcl signoff/tiadp10.toml spice/*.spice benches/*.sp benches/model/*.sp \
	    benches/records/*.sp scripts/gen_bench.tcl build/bench/*.stim.spice build/spice/tiadp10_seq.spice

test-seq: build/seq/tiadp10_seq.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/seq/tb_seq.vvp \
	    tests/seq/tb_seq.sv rtl/tiadp10_seq.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/seq/tb_seq.vvp | tee build/seq/tb_seq.log
	grep -q '^failures = 0$$' build/seq/tb_seq.log
	iverilog -g2012 -DNETLIST -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/seq/tb_seq_netlist.vvp \
	    tests/seq/tb_seq.sv build/seq/tiadp10_seq.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n build/seq/tb_seq_netlist.vvp | tee build/seq/tb_seq_netlist.log
	grep -q '^failures = 0$$' build/seq/tb_seq_netlist.log

# the sequencer through the stock OpenROAD flow at the slow and fast corners; all output under build/flow
seq-flow:
	tclsh scripts/seq_flow.tcl

# ngspice's own times grow with the load of the machine, so each configuration also gets the
# wall and user time of its whole run, ngspice and the tools under signoff included
signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "signoff runs $(JOBS) simulations at once"
	mkdir -p build
	( while grep '^MemAvailable:' /proc/meminfo; do sleep 1; done ) > build/memory.log & \
	sampler=$$!; \
	for config in $(CONFIGS); do \
	    TIMEFORMAT="$$config: wall %R s, user %U s, system %S s"; \
	    time signoff run -j $(JOBS) $$config || { kill $$sampler; exit 1; }; \
	    tclsh scripts/run_costs.tcl build/signoff/$$(basename $$config .toml)/spec || { kill $$sampler; exit 1; }; \
	done; \
	kill $$sampler; \
	tclsh scripts/memory_report.tcl build/memory.log
	@echo "signoff/pending:"
	@cat signoff/pending

# one bench at one corner while designing: make sim BENCH=same_row CORNER=ss
sim: all
	signoff sim signoff/tiadp10.toml $(BENCH) --corner $(CORNER)

# the layout pictures in doc/, rendered from the drawn arrays by KLayout; committed
plots: all
	$(PYTHON_EXE) scripts/render_layout.py build/layout doc

# each block's shortest bench once at the crossings of the supply and temperature ranges,
# outside CI; results are recorded in doc/crossings.md
CROSSING_BENCHES ?= snm sense unit_row_decoder access
crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    for crossing in "ss" "ff --at vdd=1.62" "sf" "fs" "ss --at temp=125"; do \
	        echo "== $$bench $$crossing"; \
	        signoff sim signoff/tiadp10.toml $$bench --corner $$crossing --samples 0 \
	            | tee -a build/crossings/$$bench.log; \
	    done; \
	done

# POWER RECORDS
# Outside CI; the results are recorded in the note on power. power-seeds runs 60 cycles of the
# random row's own seed with each cycle printed, and the row's 16 cycles with another seed.
# power-split runs both patterns on a copy of the top level that feeds each block class from
# its own branch of vdd. Each run is one full-array simulation of about 4 GB.
RECORDS       := build/records
RECORD_CONFIG := benches/records/power.toml
SPLIT_PROBES  := build/spice/split/probes.txt

build/spice/split/tiadp10_split.spice $(SPLIT_PROBES): scripts/gen_split.tcl spice/tiadp10.spice spice/periphery.spice spice/port_ctrl.spice spice/row_decoder.spice spice/y_decoder.spice
	mkdir -p build/spice/split
	tclsh scripts/gen_split.tcl spice build/spice/split/tiadp10_split.spice $(SPLIT_PROBES)

power-seeds: all
	tclsh scripts/gen_bench.tcl power $(RECORDS) -name power_random_long -seed 47 -cycles 60 -per_cycle 1
	tclsh scripts/gen_bench.tcl power $(RECORDS) -name power_random_seed -seed 59
	for bench in power_random_long power_random_seed; do \
	    signoff sim $(RECORD_CONFIG) $$bench --corner tt > $(RECORDS)/$$bench.log 2>&1; \
	    status=$$?; cat $(RECORDS)/$$bench.log; [ $$status -eq 0 ] || exit 1; \
	done

power-split: all build/spice/split/tiadp10_split.spice
	tclsh scripts/gen_bench.tcl power_toggle $(RECORDS) -name power_toggle_split -split $(SPLIT_PROBES)
	tclsh scripts/gen_bench.tcl power $(RECORDS) -name power_random_split -split $(SPLIT_PROBES)
	for bench in power_toggle_split power_random_split; do \
	    signoff sim $(RECORD_CONFIG) $$bench --corner tt > $(RECORDS)/$$bench.log 2>&1; \
	    status=$$?; cat $(RECORDS)/$$bench.log; [ $$status -eq 0 ] || exit 1; \
	done

# Toggle cases, two full-array runs at once (8.4 GB). Each slot has its own record deck, under
# whose name each of its cases writes its stimulus and plan, and runs every other entry of the
# list in turn. An entry is NAME:OPTIONS, with commas for the spaces between the generator's
# options. The case's log, plan, samples, ngspice's log with its rusage, and the user time and
# peak memory from /usr/bin/time go to build/records/NAME.*.
define toggle_slot
( for entry in $(2); do \
    name=$${entry%%:*}; \
    tclsh scripts/gen_bench.tcl power_toggle $(RECORDS) -name power_toggle_slot$(1) $$(echo $${entry#*:} | tr , ' ') || exit 1; \
    cp $(RECORDS)/power_toggle_slot$(1).plan $(RECORDS)/$$name.plan; \
    /usr/bin/time -v -o $(RECORDS)/$$name.time \
        signoff sim $(RECORD_CONFIG) power_toggle_slot$(1) --corner tt > $(RECORDS)/$$name.log 2>&1; \
    status=$$?; \
    run=build/signoff/power.sim.power_toggle_slot$(1)/spec/power_toggle_slot$(1)/tt; \
    cp $$run/samples.txt $(RECORDS)/$$name.samples.txt; cp $$run/run.log $(RECORDS)/$$name.run.log; \
    [ $$status -eq 0 ] || { echo "$$name failed, see $(RECORDS)/$$name.log"; exit 1; }; \
done )
endef

# Every word pairing of the seven-word flip with one port writing and clkb 1.8 ns behind clka,
# then the reader's din toggling, reads that hold dout, port B writing, both ports reading (two
# words) and both writing. Both writing with port A on odd words and port B on even ones costs
# the most, and runs again at the other clock offsets (in phase, clkb 0.9, 1.8 and 3.0 ns
# ahead, and 1.2, 1.6, 2.0, 2.4 and 5.0 ns behind) and with the word lists swapped. The bench
# cannot start a port more than 3 ns ahead.
TOGGLE_CASES := toggle_row:-traffic,write_read,-pairing,alternate \
                toggle_a_odd:-traffic,write_read,-pairing,a_odd \
                toggle_a_even:-traffic,write_read,-pairing,a_even \
                toggle_same:-traffic,write_read,-pairing,same \
                toggle_opposite:-traffic,write_read,-pairing,opposite \
                toggle_shared:-traffic,write_read,-pairing,shared \
                toggle_reader_din:-traffic,write_read,-pairing,alternate,-reader_din,1 \
                toggle_hold:-traffic,write_read,-pairing,alternate,-reads,hold \
                toggle_writer_b:-traffic,write_read,-pairing,alternate,-writer,b \
                toggle_both_read:-traffic,read_read,-pairing,alternate,-flip,0 \
                toggle_both_write_alternate:-traffic,write_write,-pairing,alternate \
                toggle_both_write:-traffic,write_write,-pairing,a_odd \
                toggle_both_write_phase:-traffic,write_write,-pairing,a_odd,-offset,0 \
                toggle_both_write_lead_09:-traffic,write_write,-pairing,a_odd,-offset,-0.9 \
                toggle_both_write_lead_18:-traffic,write_write,-pairing,a_odd,-offset,-1.8 \
                toggle_both_write_lead_30:-traffic,write_write,-pairing,a_odd,-offset,-3.0 \
                toggle_both_write_lag_12:-traffic,write_write,-pairing,a_odd,-offset,1.2 \
                toggle_both_write_lag_16:-traffic,write_write,-pairing,a_odd,-offset,1.6 \
                toggle_both_write_lag_20:-traffic,write_write,-pairing,a_odd,-offset,2.0 \
                toggle_both_write_lag_24:-traffic,write_write,-pairing,a_odd,-offset,2.4 \
                toggle_both_write_lag_50:-traffic,write_write,-pairing,a_odd,-offset,5.0 \
                toggle_both_write_writer_b:-traffic,write_write,-pairing,a_odd,-writer,b
TOGGLE_ODD   := $(foreach index,$(shell seq 1 2 $(words $(TOGGLE_CASES))),$(word $(index),$(TOGGLE_CASES)))
TOGGLE_EVEN  := $(filter-out $(TOGGLE_ODD),$(TOGGLE_CASES))
power-toggle-cases: all
	mkdir -p $(RECORDS)
	$(call toggle_slot,1,$(TOGGLE_ODD)) & first=$$!; \
	$(call toggle_slot,2,$(TOGGLE_EVEN)); second=$$?; \
	wait $$first; status=$$?; \
	for entry in $(TOGGLE_CASES); do \
	    name=$${entry%%:*}; \
	    echo "$$name: $$(grep -hE 'power_mw|errors' $(RECORDS)/$$name.log | tr -s ' \n' ' ')"; \
	    grep -E 'User time|Maximum resident' $(RECORDS)/$$name.time; \
	done; \
	[ $$status -eq 0 ] && [ $$second -eq 0 ]

# READY SYNCHRONISER RECORDS
# ready_sync at the corners that CI leaves out, outside CI; results in the note on the synchroniser
ready-sync-records: all
	mkdir -p build/records
	for corner in ff tt; do \
	    signoff sim signoff/tiadp10.toml ready_sync --corner $$corner > build/records/ready_sync_$$corner.log 2>&1; \
	    status=$$?; cat build/records/ready_sync_$$corner.log; [ $$status -eq 0 ] || exit 1; \
	done

# Y DECODER RECORDS
# the Y decoder's unit deck at the corners that CI leaves out, outside CI; results in the note on Y-line load
y-decoder-records: all
	mkdir -p build/records
	for corner in tt ss sf fs; do \
	    signoff sim signoff/tiadp10.toml unit_y_decoder --corner $$corner > build/records/unit_y_decoder_$$corner.log 2>&1; \
	    status=$$?; cat build/records/unit_y_decoder_$$corner.log; [ $$status -eq 0 ] || exit 1; \
	done

# SENSE RECORDS
# the sense bench at the corners that CI leaves out, outside CI; results in the note on the sense tail margin
sense-records: all
	mkdir -p build/records
	for corner in tt ss; do \
	    signoff sim signoff/tiadp10.toml sense --corner $$corner > build/records/sense_$$corner.log 2>&1; \
	    status=$$?; cat build/records/sense_$$corner.log; [ $$status -eq 0 ] || exit 1; \
	done

# WAKE PHASES
# The worst phases of sleep_req against clk and of the port clocks against ready, each searched
# at the wake row's corner in 20 steps outside CI; the wake bench carries the phases found, and
# the runs are recorded in the note on wake-up at its worst phase. A search that finds no
# crossing, does not close or whose runs break a check fails.
wake-phases: all
	mkdir -p $(RECORDS)
	for bench in wake_request wake_port; do \
	    signoff sim benches/records/wake_phase.toml $$bench --corner ss --out $(RECORDS)/$$bench > $(RECORDS)/$$bench.log 2>&1; \
	    status=$$?; cat $(RECORDS)/$$bench.log; cat $(RECORDS)/$$bench/spec/$$bench/ss/post.log; [ $$status -eq 0 ] || exit 1; \
	done

# DATASHEET CURVES
# Outside CI; the runs and their costs are recorded in the note on the datasheet curves. Each run
# is one `signoff sim` in its own folder under build/datasheet/, at most two full-array runs and
# four in all at once. DATASHEET_RUNS picks some by name: make datasheet-runs DATASHEET_RUNS='access_tt_*'
DATASHEET_RUNS ?=
datasheet-runs: all
	tclsh scripts/datasheet_runs.tcl build/datasheet $(DATASHEET_RUNS)

# the PNGs in doc/plots/, from whatever runs build/datasheet/ holds; committed
datasheet-plots:
	tclsh scripts/datasheet_plots.tcl build/datasheet doc/plots

# STANDBY CURRENT
# the whole macro in ACTIVE with every clock stopped, at tt, 1.8 V and 25 C, outside CI; the
# datasheet quotes it. One full-array run of about 4 GB.
leakage-record: all
	mkdir -p $(RECORDS)
	tclsh scripts/gen_bench.tcl leakage $(RECORDS)
	signoff sim benches/records/datasheet.toml leakage --corner tt > $(RECORDS)/leakage.log 2>&1; \
	    status=$$?; cat $(RECORDS)/leakage.log; exit $$status

# MODEL
# The timed model runs with the sequencer's RTL and the kit's functional cells. seq-bench prints
# only its figure and fails only when the simulation breaks. model-records runs the long records
# outside CI and runs both even when the first fails.
MODEL_SOURCES := model/tiadp10.sv rtl/tiadp10_seq.sv $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
MODEL_ICARUS  := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1

seq-bench:
	@mkdir -p build/model
	@$(MODEL_ICARUS) -o build/model/seq_bench.vvp tests/seq/tb_model_seq.sv $(MODEL_SOURCES)
	@vvp -n build/model/seq_bench.vvp > build/model/seq_bench.log 2>&1; status=$$?; \
	    grep '^failures = ' build/model/seq_bench.log || { tail -n 5 build/model/seq_bench.log; exit 1; }; \
	    exit $$status

# the reset test: ready and retain known from 2 ns after rst_n falls, on the RTL and on the
# netlist that the transistor benches simulate; prints the sum of both runs' unknown samples
seq-reset: build/seq/tiadp10_seq.v
	@mkdir -p build/seq
	@total=0; \
	for source in rtl/tiadp10_seq.sv build/seq/tiadp10_seq.v; do \
	    log=build/seq/reset_$$(basename $$source | tr . _).log; \
	    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -o build/seq/tb_reset.vvp tests/seq/tb_reset.sv $$source \
	        $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v > $$log 2>&1 || { cat $$log; exit 1; }; \
	    vvp -n build/seq/tb_reset.vvp >> $$log 2>&1 || { cat $$log; exit 1; }; \
	    count=$$(sed -n 's/^unknowns = \([0-9][0-9]*\)$$/\1/p' $$log); \
	    [ -n "$$count" ] || { echo "$$log holds no count of unknowns"; exit 1; }; \
	    total=$$((total + count)); \
	done; \
	echo "unknowns = $$total"

test-model:
	mkdir -p build/model
	$(MODEL_ICARUS) -o build/model/test_model.vvp tests/model/test_model.sv $(MODEL_SOURCES)
	vvp -n build/model/test_model.vvp > build/model/test_model.log 2>&1; status=$$?; \
	    grep -E '^(FAIL|failures = |[0-9]+ passed)' build/model/test_model.log; \
	    [ $$status -eq 0 ] && grep -q '^failures = 0$$' build/model/test_model.log

model-records:
	mkdir -p build/model $(RECORDS)
	status=0; \
	for bench in march random; do \
	    log=$(RECORDS)/model_$$bench.log; \
	    $(MODEL_ICARUS) -o build/model/$$bench.vvp tests/model/$$bench.sv $(MODEL_SOURCES) > $$log 2>&1 \
	        && vvp -n build/model/$$bench.vvp >> $$log 2>&1 || status=1; \
	    echo "== $$bench"; grep -v -e '^WARNING' -e '^ *Time:' $$log; \
	    grep -q '^errors = 0$$' $$log || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
