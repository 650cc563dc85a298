PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := bias_cgm refbuf pfd_tspc pump filter park qvco_core div_inbuf div2_cml cml2cmos tspc_div16 tspc_div2 clkbuf \
  qmon_swap qmon_gilbert qmon_rc qmon_cmp qmon_ladder
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))

.PHONY: all deps netlists lock-run test clean

all: netlists

netlists: $(NETLISTS)

# python packages of the scripts and tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/netlist/%.spice: xschem/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $< >build/netlist/$*.log 2>&1 || (cat build/netlist/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "$@: no .subckt $*"; exit 1)

build/netlist:
	mkdir -p $@

# behavioural loop
model-osdi: build/model/qvco.osdi

build/model/qvco.osdi: model/qvco.va
	@mkdir -p build/model
	openvaf $< -o $@

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

lock-run: deps netlists layout
	signoff sim signoff/cadquadclock.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/cadquadclock.sim.loop/spec/loop/tt/loop.dat \
	  --ref ref --fb fb --vctrl vctrl --threshold 0.5 --out doc/lock_transient.png \
	  --title 'bench loop at tt, drawn cells extracted'

.PHONY: tuning-plot

# one sim for the three corners, because each sim empties the bench's run folder
TUNING_RUN := build/signoff/cadquadclock.sim.qvco/spec/qvco

tuning-plot: deps netlists layout
	signoff sim signoff/cadquadclock.toml qvco --corner tt,ss,ff -j 1
	$(PYTHON) scripts/plot_tuning.py tt=$(TUNING_RUN)/tt ss=$(TUNING_RUN)/ss ff=$(TUNING_RUN)/ff \
	  --out doc/tuning_curves.png --title 'bench qvco at tt, ss and ff, drawn cells extracted'

.PHONY: noise-plot noise-corners

NOISE_RUN := build/signoff/cadquadclock.sim.noise/spec/noise

noise-plot: deps netlists layout
	signoff sim signoff/cadquadclock.toml noise --corner ss
	$(PYTHON) scripts/plot_noise.py $(NOISE_RUN)/ss/noise.csv --out doc/phase_noise.png --run 'bench noise at ss, worst of three control voltages'

# the jitter rows run at ss alone, so the tt and ff figures of the datasheet come from here
noise-corners: deps netlists layout
	signoff sim signoff/cadquadclock.toml noise --corner tt,ss,ff
	cat $(NOISE_RUN)/../table.md

# The configurations run side by side, so the divider's fills the cores that the main one
# leaves idle in its last loop runs. Each log is printed whole when both have ended.
test: deps netlists logic-cosim qmon-cosim layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/signoff
	@pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config >build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; cat build/signoff/$$(basename $$config .toml).log; \
	done; \
	exit $$status

.PHONY: layout layout-plot

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := build/layout/div_inbuf.gds build/layout/div2_cml.gds
QVCO_LAYOUT := build/layout/qvco_core.gds

layout: $(LAYOUT) $(QVCO_LAYOUT)

# magic exits 0 after a script error, so the log is searched as well
$(LAYOUT) &: layout/frontend.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $(LAYOUT)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/frontend.tcl </dev/null >build/layout/magic.log 2>&1 \
	  || (cat build/layout/magic.log; exit 1)
	@if grep -q -e '^Error' -e 'invalid command' build/layout/magic.log; then cat build/layout/magic.log; exit 1; fi
	@for gds in $(LAYOUT); do test -s $$gds || { echo "$$gds not written"; exit 1; }; done

$(QVCO_LAYOUT): layout/qvco_core.tcl layout/draw.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/qvco_core.tcl </dev/null >build/layout/qvco_core.log 2>&1 \
	  || (cat build/layout/qvco_core.log; exit 1)
	@if grep -q -e '^Error' -e 'invalid command' build/layout/qvco_core.log; then cat build/layout/qvco_core.log; exit 1; fi
	@test -s $@ || { echo "$@ not written"; exit 1; }

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py $(LAYOUT) $(QVCO_LAYOUT) --out doc/layout.png

RTL := $(wildcard rtl/*.sv)
# vlnggen ships with ngspice, in the share folder beside its bin folder
VLNGGEN ?= $(abspath $(dir $(shell command -v ngspice))/../share/ngspice/scripts/vlnggen)
LOGIC_COSIM := build/logic/cadquadclock_logic_cosim.so

.PHONY: logic-synth logic-cosim

# slang prints its warnings outside the yosys log counters, so both are checked;
# the abc line let through is the scorr note that abc prints for every design
logic-synth: | build/logic
	yosys -p "read_slang rtl/*.sv; hierarchy -top cadquadclock_logic; proc; synth -top cadquadclock_logic" \
	  >build/logic/synth.log 2>&1 || (cat build/logic/synth.log; exit 1)
	@grep -q 'Build succeeded: 0 errors, 0 warnings' build/logic/synth.log || (grep -i -A3 warning build/logic/synth.log; exit 1)
	@if grep -i warning build/logic/synth.log | grep -v -e '0 errors, 0 warnings' \
	  -e '^ABC: Warning: The network is combinational'; then exit 1; fi
	@echo "logic-synth: no warnings"

logic-cosim: $(LOGIC_COSIM)

# vlnggen writes into the folder it runs in and exits 0 on a failed build
$(LOGIC_COSIM): rtl/cadquadclock_logic_cosim.v $(RTL) | build/logic
	rm -rf $@ build/logic/cadquadclock_logic_cosim_obj_dir
	cd build/logic && ngspice -b $(VLNGGEN) $(CURDIR)/rtl/cadquadclock_logic_cosim.v \
	  $(addprefix $(CURDIR)/,$(RTL)) >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/logic/vlnggen.log; exit 1)

build/logic:
	mkdir -p $@

QMON_COSIM := build/qmon/qmon_bench_cosim.so
QMON_RTL := rtl/monitor_sequencer.sv rtl/bit_synchronizer.sv

.PHONY: qmon-cosim

# the monitor sequencer alone, for the monitor's bench
qmon-cosim: $(QMON_COSIM)

$(QMON_COSIM): rtl/qmon_bench_cosim.v $(QMON_RTL)
	@mkdir -p build/qmon
	rm -rf $@ build/qmon/qmon_bench_cosim_obj_dir
	cd build/qmon && ngspice -b $(VLNGGEN) $(CURDIR)/rtl/qmon_bench_cosim.v \
	  $(addprefix $(CURDIR)/,$(QMON_RTL)) >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f $@ || (cat build/qmon/vlnggen.log; exit 1)


.PHONY: crossings

CROSSINGS := ss_cold ff_hot_low ff_rc_high ss_rc_low
CROSSINGS_IP := signoff/crossings/cadquadclock_crossings.toml
CROSSINGS_DIVIDER := signoff/crossings/cadquadclock_divider_crossings.toml

# Each sim empties its own out folder, so each bench and crossing gets one. The four
# crossings run side by side, each with its benches one after another and loop10 last.
# A miss does not stop the other runs, and the target fails at the end. --samples 0
# keeps the mismatch rows out, which would otherwise run at every crossing.
crossings: deps netlists layout qmon-cosim
	@mkdir -p build/crossings
	@pids=""; \
	for corner in $(CROSSINGS); do \
	  ( status=0; \
	    for bench in qvco pump quad qmon; do \
	      signoff sim $(CROSSINGS_IP) $$bench --corner $$corner --samples 0 -j 1 \
	        --out build/crossings/$$bench.$$corner >build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    done; \
	    signoff sim $(CROSSINGS_DIVIDER) frontend --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/frontend.$$corner >build/crossings/frontend.$$corner.log 2>&1 || status=1; \
	    signoff sim $(CROSSINGS_IP) loop10 --corner $$corner --samples 0 -j 1 \
	      --out build/crossings/loop10.$$corner >build/crossings/loop10.$$corner.log 2>&1 || status=1; \
	    exit $$status ) & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for bench in qvco pump quad qmon frontend loop10; do \
	  for corner in $(CROSSINGS); do \
	    cat build/crossings/$$bench.$$corner/spec/table.md 2>/dev/null || echo "$$bench at $$corner: no table, see build/crossings/$$bench.$$corner.log"; \
	  done; \
	done; \
	exit $$status

.PHONY: flow

# the logic through the stock OpenROAD flow, which bench flow runs in sign-off
flow:
	bash scripts/flow.sh

clean:
	rm -rf build
