RTL := rtl/kt_ctrl.sv rtl/kt_ctrl_cosim.sv
COSIM := build/cosim
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen

# the enable wait in cycles of 500 ns, set in rtl/kt_ctrl.sv alone: the controller bench gets it
# as a parameter and the whole-macro decks as wait_cycles in build/wait.spice
WAIT_CYCLES := $(shell sed -n 's/^ *parameter int unsigned WAIT_CYCLES = \([0-9][0-9]*\)$$/\1/p' rtl/kt_ctrl.sv)
ifeq ($(WAIT_CYCLES),)
$(error rtl/kt_ctrl.sv sets no WAIT_CYCLES)
endif

.PHONY: all cosim clean demo test unit sim flow

# the short wait of the controller in build/cosim/kt_ctrl_short.so, for whole-macro decks that
# start from the operating point, where the bias has settled before the first time step. Two
# cycles leave three threshold sample phases before the first trial, the last two 500 ns apart,
# so that the holds start that trial at the tap (design review S1)
WAIT_SHORT := 2

all: cosim flow

cosim: $(COSIM)/kt_ctrl.so $(COSIM)/kt_ctrl_short.so build/wait.spice build/wait_short.spice

build/wait.spice: rtl/kt_ctrl.sv
	mkdir -p build
	printf '* written by make from rtl/kt_ctrl.sv: the enable wait in cycles of 500 ns\n.param wait_cycles=%s\n' \
		$(WAIT_CYCLES) > $@

build/wait_short.spice: Makefile
	mkdir -p build
	printf '* written by make: the wait of build/cosim/kt_ctrl_short.so in cycles of 500 ns\n.param wait_cycles=%s\n' \
		$(WAIT_SHORT) > $@

# vlnggen names its output after a .v source and finds none among .sv files, so it writes .so
# $(call vlnggen,library,top module,sources,verilator options)
define vlnggen
	rm -rf $(COSIM)/$(1)
	mkdir -p $(COSIM)/$(1)
	cd $(COSIM)/$(1) && ngspice -b $(VLNGGEN) -- --top-module $(2) -Wno-fatal $(4) \
		$(abspath $(3)) > vlnggen.log 2>&1 && test -f .so
	mv $(COSIM)/$(1)/.so $(COSIM)/$(1).so
endef

$(COSIM)/kt_ctrl.so: $(RTL)
	$(call vlnggen,kt_ctrl,kt_ctrl_cosim,$(RTL),-GWAIT_CYCLES=$(WAIT_CYCLES))

$(COSIM)/kt_ctrl_short.so: $(RTL) Makefile
	$(call vlnggen,kt_ctrl_short,kt_ctrl_cosim,$(RTL),-GWAIT_CYCLES=$(WAIT_SHORT))

clean:
	rm -rf $(COSIM) $(FLOW)

# the controller through the kit's stock OpenROAD flow (sky130hd), then its
# slack at the slow and fast corners and its power at tt with the activity
# of its routed netlist locked and converting; read by the ctrl_flow bench
# and by subtract's post script, so it is built before signoff runs
FLOW := build/flow
FLOW_RESULTS := $(FLOW)/results/sky130hd/kt_ctrl/base
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_CORES ?= 2
flow: $(FLOW)/kt_ctrl_power.rpt

$(FLOW)/kt_ctrl_power.rpt: rtl/kt_ctrl.sv flow/config.mk flow/kt_ctrl.sdc flow/report.tcl flow/activity_tb.sv
	rm -rf $(FLOW) && mkdir -p $(FLOW)
	cd $(FLOW) && env -u MAKEFLAGS -u MAKELEVEL TMPDIR=/tmp /usr/bin/time -f 'flow: %e s wall, %U s user, %S s system' \
		make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk KT_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/$(FLOW) NUM_CORES=$(FLOW_CORES) > flow.log 2>&1 || (tail -30 flow.log; exit 1)
	tail -1 $(FLOW)/flow.log
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -o $(FLOW)/activity.vvp flow/activity_tb.sv \
		$(FLOW_RESULTS)/6_final.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	cd $(FLOW) && vvp -n activity.vvp > activity.log 2>&1 || (cat activity.log; exit 1)
	KT_ROOT=$(CURDIR) KT_RESULTS=$(FLOW_RESULTS) KT_VCD=$(FLOW)/activity.vcd KT_SCOPE=activity_tb/dut \
		KT_OUT=$(FLOW) openroad -no_init -exit flow/report.tcl > $(FLOW)/report.log 2>&1 \
		|| (tail -20 $(FLOW)/report.log; exit 1)
	cat $(FLOW)/kt_ctrl_timing.rpt $(FLOW)/kt_ctrl_power.rpt

# drawn core: build/layout/kt_core.mag and .gds from the Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout layout-png
layout: build/layout/kt_core.mag

build/layout/kt_core.mag: layout/kt_core.tcl
	rm -rf build/layout
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kt_core.tcl < /dev/null > build/kt_core.magic.log 2>&1 \
		|| (tail -20 build/kt_core.magic.log; exit 1)
	test -f build/layout/kt_core.gds

layout-png: build/layout/kt_core.mag
	$(PYTHON_EXE) layout/kt_core_png.py build/layout/kt_core.gds doc/plots/kt_core_layout.png

# the controller's benches in Icarus, also run by signoff as ctrl_bench and ctrl_reset; ctrl_bench
# takes the model's parameters from its own block runs at tt (about 1.4 core-minutes)
.PHONY: ctrl_bench ctrl_reset
ctrl_bench: layout
	mkdir -p build
	signoff sim signoff/kawtimecal.toml ctrl_bench --corner tt --samples 0 --out build/signoff/ctrl_bench \
		> build/ctrl_bench.log 2>&1; status=$$?; cat build/ctrl_bench.log; exit $$status

ctrl_reset:
	tclsh benches/ctrl_reset.tcl

# the whole macro at tt, ss_cold and ff_hot: lock cycles and CKO widths, each row judged at its own
# corners (with no --corner signoff sim takes each row's), so the exit status is the macro's
demo: cosim layout
	signoff sim signoff/kawtimecal.toml subtract --samples 0 -j $(JOBS) --out build/signoff/demo

# recorded: the whole macro with CKS at 40% and 60% duty, each row at its own corners
# (doc/long-runs.md)
.PHONY: duty
duty: cosim layout
	mkdir -p build
	signoff sim signoff/kawtimecal.toml subtract --samples 0 --at cks_duty=0.4,0.6 -j $(JOBS) \
		--out build/signoff/duty > build/duty.log 2>&1; status=$$?; cat build/duty.log; exit $$status

# one bench at one corner while designing: make sim BENCH=dac CORNER=ss_cold
BENCH ?= subtract
CORNER ?= tt
sim: cosim layout
	signoff sim signoff/kawtimecal.toml $(BENCH) --corner $(CORNER) --samples 0

# measurement tests, then every configuration through signoff run (which runs ctrl_bench)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
unit:
	tclsh tests/measure_test.tcl
	tclsh tests/flow_report_test.tcl
	tclsh tests/ctrl_sim_test.tcl
	rm -rf build/ctrl_twostate && mkdir -p build
	verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style --top-module ctrl_twostate \
		-Mdir build/ctrl_twostate tests/ctrl_twostate.sv rtl/kt_ctrl.sv > build/ctrl_twostate.log 2>&1 \
		|| (tail -20 build/ctrl_twostate.log; exit 1)
	build/ctrl_twostate/Vctrl_twostate
	tclsh tests/model_test.tcl

test: cosim unit layout
	@status=0; for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

# sigma of T_FS,B - T_FS,A before trim, from fixed-seed samples of the core bench at tt
CORE_CONFIG ?= signoff/kt_core.toml
CORE_SAMPLES ?= 64
.PHONY: mismatch-core
mismatch-core: layout
	mkdir -p build
	signoff sim $(CORE_CONFIG) core --corner tt --samples $(CORE_SAMPLES) -j 3 \
		--out build/signoff/mismatch-core > build/mismatch-core.log
	cat build/mismatch-core.log
	grep -o 'tfs_diff_ns=[^(]*(sigma [^)]*)' build/mismatch-core.log | \
		sed 's/.*(sigma \([^)]*\))/tfs_diff_sigma_ns = \1/'

# cores the long runs outside CI may take (make crossings, mismatch-64, mismatch-corners)
JOBS ?= 3

# each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
CROSSINGS := ss_cold_hv,ff_hot_lv,sf_lv,sf_hv,fs_lv,fs_hv,ff_rc_high,ss_rc_low
.PHONY: crossings
crossings: layout
	mkdir -p build
	signoff sim benches/crossings.toml dac ota_loop startup core --corner $(CROSSINGS) -j $(JOBS) \
		--out build/signoff/crossings > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# recorded long runs, outside CI (doc/long-runs.md); JOBS caps the cores they take. signoff sim's
# exit status also counts rows judged away from their corners (swing at tt) and supply_current's
# missing figure, so these targets read the run's table and its post scripts' output instead
.PHONY: mismatch-64 mismatch-corners
# 64 fixed-seed samples of the whole macro at tt, about 7 core-minutes each
mismatch-64: cosim layout
	mkdir -p build
	signoff sim signoff/kawtimecal.toml subtract --corner tt --samples 64 -j $(JOBS) \
		--out build/signoff/mismatch-64 > build/mismatch-64.log 2>&1; \
		cat build/mismatch-64.log build/signoff/mismatch-64/spec/table.md

# 16 fixed-seed samples at ss_cold and at ff_hot
mismatch-corners: cosim layout
	mkdir -p build
	signoff sim signoff/kawtimecal.toml subtract --corner ss_cold,ff_hot --samples 16 -j $(JOBS) \
		--out build/signoff/mismatch-corners > build/mismatch-corners.log 2>&1; \
		cat build/mismatch-corners.log build/signoff/mismatch-corners/spec/table.md

# design-review R7: subtract at ff_hot with the logic's input bridges at 0.05 ns (the product) and at
# 1 ns (tests/cases/bridge_delay_1ns.patch on a copy of the project's files); the same search
# (code and trim a cycle) and lock_cycles in both runs (doc/long-runs.md)
BRIDGE := build/bridge-delay
.PHONY: bridge-delay
bridge-delay: cosim layout
	rm -rf $(BRIDGE) && mkdir -p $(BRIDGE)/copy/build
	git ls-files -z | xargs -0 cp --parents -t $(BRIDGE)/copy
	cp -r $(COSIM) $(BRIDGE)/copy/build/
	if [ -d build/layout ]; then cp -r build/layout $(BRIDGE)/copy/build/; fi
	cd $(BRIDGE)/copy && patch -s -p1 < $(CURDIR)/tests/cases/bridge_delay_1ns.patch
	signoff sim signoff/kawtimecal.toml subtract --corner ff_hot --samples 0 \
		--out $(BRIDGE)/fast > $(BRIDGE)/fast.log 2>&1 & fast=$$!; \
	(cd $(BRIDGE)/copy && signoff sim signoff/kawtimecal.toml subtract --corner ff_hot --samples 0 \
		--out build/signoff/slow) > $(BRIDGE)/slow.log 2>&1; wait $$fast
	tclsh benches/bridge_compare.tcl $(BRIDGE)/fast/spec/subtract/ff_hot/subtract.dat \
		$(BRIDGE)/copy/build/signoff/slow/spec/subtract/ff_hot/subtract.dat > $(BRIDGE)/compare.log; \
		status=$$?; cat $(BRIDGE)/compare.log; exit $$status

# design-review R8: VDD ramp, EN and RST_N together, EN toggled after lock, at ss_cold
.PHONY: enable sweep noise
# noise estimate of one register and of CKO from .noise at the three corners (schematic core)
noise:
	mkdir -p build
	signoff sim benches/long.toml noise --corner tt,ss_cold,ff_hot --schematic --out build/signoff/noise \
		> build/noise.log 2>&1; status=$$?; cat build/noise.log; exit $$status

enable: cosim layout
	mkdir -p build
	signoff sim benches/long.toml enable --corner ss_cold --out build/signoff/enable > build/enable.log 2>&1; \
		cat build/enable.log; grep -q '^enable ' build/enable.log

# CKO against tCKA - tCKB over 0 to 300 ns at tt, thirteen cases after lock
sweep: cosim layout
	mkdir -p build
	signoff sim benches/long.toml sweep --corner tt --out build/signoff/sweep > build/sweep.log 2>&1; \
		cat build/sweep.log; grep -q '^sweep ' build/sweep.log

# the real-number model (model/, doc/model.md)
.PHONY: model model-step model-ramps
# its CI bench at tt: block runs, the model, and one transistor run to the first locked 240/50
# frame (about 5 core-minutes)
model: cosim layout
	mkdir -p build
	signoff sim signoff/kawtimecal.toml model --corner tt --samples 0 --out build/signoff/model \
		> build/model.log 2>&1; status=$$?; cat build/model.log; exit $$status

# recorded: the model and the transistors through VDD from 1.8 to 1.62 V in 1 us after lock, at tt
# (about 15 core-minutes)
model-step: cosim layout
	mkdir -p build
	signoff sim benches/long.toml model_step --corner tt --out build/signoff/model-step \
		> build/model-step.log 2>&1; status=$$?; cat build/model-step.log \
		build/signoff/model-step/spec/model_step/tt/step_cycles.txt; exit $$status

# recorded: the model through 1.62 to 1.98 V and -40 to 125 C over 2 ms each, with parameters from
# block runs at tt; plots in doc/plots
RAMPS := build/signoff/model-ramps/spec/model_ramps/tt
model-ramps: layout
	mkdir -p build
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	signoff sim benches/long.toml model_ramps --corner tt --out build/signoff/model-ramps \
		> build/model-ramps.log 2>&1; status=$$?; cat build/model-ramps.log; exit $$status
	gnuplot -e "supply='$(RAMPS)/ramp_supply.txt'; temperature='$(RAMPS)/ramp_temperature.txt'; \
		run='make model-ramps, commit $(shell git rev-parse --short HEAD), $(shell date -u +%Y-%m-%d)'" \
		benches/model_ramps.gp

# design review N1: the kept case at tt, in a copy of the project as it stood at commit 4635ff2 (its
# controller, fixture and cells): tests/cases/subtract_4635ff2.sp as it stood (kept_old), and with
# today's subtract deck's .options and .tran lines in place of its own (kept_new), both read by
# today's check. The first must fail it (a latch flip at 1 ns), the second pass (doc/long-runs.md)
KEPT := build/kept-case
.PHONY: kept-case
kept-case:
	rm -rf $(KEPT) && mkdir -p $(KEPT)/tree
	git archive 4635ff2 | tar -x -C $(KEPT)/tree
	$(MAKE) -C $(KEPT)/tree all layout > $(KEPT)/build.log 2>&1 || (tail -20 $(KEPT)/build.log; exit 1)
	cp tests/cases/subtract_4635ff2.sp $(KEPT)/tree/benches/subtract.sp
	grep -E '^\.(options|tran) ' benches/subtract.sp > $(KEPT)/settings
	sed -e '/^\.options /d' -e '/^\.tran /{r $(KEPT)/settings' -e 'd' -e '}' \
		tests/cases/subtract_4635ff2.sp > $(KEPT)/tree/benches/subtract_new.sp
	cp benches/kept_post.tcl benches/frames.tcl benches/measure.tcl $(KEPT)/tree/benches/
	cp tests/cases/kept_case.toml $(KEPT)/tree/
	cd $(KEPT)/tree && signoff sim kept_case.toml kept_old kept_new --corner tt -j $(JOBS) \
		--out build/signoff/kept > ../run.log 2>&1; cat ../run.log
	@grep -q 'latch changed state' $(KEPT)/tree/build/signoff/kept/spec/kept_old/tt/post.log \
		|| (echo "kept case: as it stood, no late flop edge was found"; exit 1)
	@grep -q '^flop_delay_worst_ns = ' $(KEPT)/tree/build/signoff/kept/spec/kept_new/tt/post.log \
		|| (echo "kept case: with today's settings, the flop check fails"; exit 1)

# design review N2: the bias start-up in 16 fixed-seed samples at its slowest crossing (sf, 1.62 V),
# each held to the enable wait over 1.3 (benches/startup_samples.toml, doc/crossings.md)
.PHONY: startup-samples
startup-samples:
	mkdir -p build
	signoff sim benches/startup_samples.toml startup --corner sf_lv --samples 16 -j $(JOBS) \
		--out build/signoff/startup-samples > build/startup-samples.log 2>&1; \
		status=$$?; cat build/startup-samples.log; exit $$status

# the datasheet's curves from recorded runs (doc/datasheet.md): the sweep from make sweep, the
# search and the mismatch samples from signoff run's subtract bench; each label names its run
PLOT_SWEEP ?= build/signoff/sweep/spec/sweep/tt/sweep.dat
PLOT_SUBTRACT ?= build/signoff/kawtimecal/spec/subtract/tt/subtract.dat
PLOT_VALUES ?= build/signoff/kawtimecal/spec/values.csv
PLOT_SWEEP_RUN ?= make sweep, tt
PLOT_SIGNOFF_RUN ?= signoff run, tt
.PHONY: plots
plots:
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	tclsh benches/plots.tcl sweep $(PLOT_SWEEP) doc/plots/cko_error.png "$(PLOT_SWEEP_RUN)"
	tclsh benches/plots.tcl search $(PLOT_SUBTRACT) doc/plots/search.png "$(PLOT_SIGNOFF_RUN)"
	tclsh benches/plots.tcl mismatch $(PLOT_VALUES) doc/plots/mismatch.png "$(PLOT_SIGNOFF_RUN), 16 samples"
