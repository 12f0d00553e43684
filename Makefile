# 4.0 GHz FFNSD ring PLL on ASAP7

PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists osdi rtl test check signoff loop-tt loop-full loop-full-tt loop-full-ss loop-full-ff logic-tables plots \
	flow wire-study crossings yield datasheet noise-transient clean

all: netlists osdi rtl

netlists: $(NETLISTS)

# xschem exits 0 with an empty netlist when a symbol is missing, so the check below makes that fail
build/%.spice: cells/%.sch cells/%.sym $(wildcard cells/devices/*.sym) xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@grep -qi '^[nrc]' $@ || { echo "netlist of $* has no devices"; rm -f $@; exit 1; }

osdi: build/oscillator.osdi

build/oscillator.osdi: model/oscillator.va
	@mkdir -p build
	openvaf $< -o $@

# lint and synthesis read of the control logic
rtl:
	verilator --lint-only -Wall --top-module pll_ctrl rtl/*.sv
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -p "read_slang rtl/*.sv --top pll_ctrl; hierarchy -check -top pll_ctrl; synth -top pll_ctrl; check -assert"

# one pytest worker a core of the CPU mask
test: netlists osdi
	$(PYTHON) -m pytest -q -n $$(nproc) tests

signoff: netlists
	signoff run signoff/pll.toml

# the CI job: build, unit tests, then the whole sign-off
check: all test signoff

# the spec check, then the lock plot from its loop bench at tt
# signoff sim fails a bench on the mode rows that signoff/pending lists, so this takes the spec check of
# signoff run, which reads that list. --only can't narrow it to one bench or corner, and --out keeps the
# whole sign-off in build/signoff/pll from being emptied.
loop-tt: netlists
	signoff run signoff/pll.toml --only spec --out build/spec_check
	$(PYTHON) -m pllsim.plots lock build/spec_check/spec/loop/tt doc/plots/lock_tt.png

# the whole transistor loop for 600 ns at every corner at a 3 ps largest step, outside CI
# (`make -j3 loop-full` runs the corners side by side, one core each)
loop-full: loop-full-tt loop-full-ss loop-full-ff
	$(PYTHON) -m pllsim.plots lock build/loop_full_tt/spec/loop_full/tt doc/plots/lock_full_tt.png

loop-full-tt loop-full-ss loop-full-ff: netlists
	signoff sim signoff/pll.toml loop_full --corner $(@:loop-full-%=%) --out build/loop_full_$(@:loop-full-%=%)

# the ring's transient-noise run at the lock point, outside CI; the defaults are the model bench's
# calibration at tt, and NOISE_CYCLES and NOISE_SEEDS (comma separated) set the records
BAND ?= 14
VCTRL ?= 0.357
noise-transient: netlists
	NOISE_BAND=$(BAND) NOISE_VCTRL=$(VCTRL) NOISE_CYCLES=$(NOISE_CYCLES) NOISE_SEEDS=$(NOISE_SEEDS) \
		signoff sim signoff/pll.toml noise_transient --corner tt --out build/noise_transient

# the logic bench's tuning tables, from the ring bench of a sign-off run
RUN ?= build/signoff/pll
SOURCE ?= a sign-off run in $(RUN)
logic-tables:
	$(PYTHON) benches/logic/tables.py $(RUN) --source "$(SOURCE)"

# the datasheet, from a whole sign-off run and the two study documents
PLOTS_SOURCE ?= $(SOURCE)
datasheet:
	$(PYTHON) -m pllsim.datasheet $(RUN) --source "$(SOURCE)" --plots-source "$(PLOTS_SOURCE)" --out doc/datasheet.rst

plots: netlists
	signoff sim signoff/pll.toml ring --corner tt
	$(PYTHON) -m pllsim.plots tuning build/signoff/pll.sim.ring/spec/ring/tt doc/plots/tuning_tt.png

# the control logic's stock OpenROAD flow into build/flow, and a plot of its routed layout
flow:
	$(PYTHON) -m benches.flow
	$(PYTHON) flow/plot_layout.py build/flow doc/plots/logic_layout.png

# margin studies outside CI: one signoff sim a bench and corner, longest first, so `make -j7 wire-study crossings`
# keeps the cores full; a run that fails still leaves its log and exit code for the report
BASE ?= build/signoff/pll
BASE_SOURCE ?= a sign-off run in $(BASE)
FULL_BASE ?= build
STUDY_BENCHES := loop_full loop offset ring model buffer preset lock_window divider bias cp
WIRE_RUNS := $(foreach b,$(STUDY_BENCHES),$(foreach c,tt ss ff,build/wire_study/$(b)-$(c)/rc))
CROSSING_BENCHES := model offset ring buffer preset lock_window divider bias cp
CROSSINGS := cold hot passive_low passive_high
CROSSING_RUNS := $(foreach b,$(CROSSING_BENCHES),$(foreach x,$(CROSSINGS),build/crossings/$(b)-$(x)/rc))
CROSSING_AT_cold := --corner ss --at vdd=0.665 --at temp=-40
CROSSING_AT_hot := --corner ff --at vdd=0.665 --at temp=125
CROSSING_AT_passive_low := --corner ss --at rscale=0.8 --at cscale=0.8
CROSSING_AT_passive_high := --corner ff --at rscale=1.2 --at cscale=1.2

wire-study: $(WIRE_RUNS)
	$(PYTHON) -m pllsim.study wire build/wire_study $(BASE) --full-base $(FULL_BASE) --source "$(BASE_SOURCE)" \
		--out doc/wire_load_study.rst
	$(PYTHON) -m pllsim.plots tuning $(wildcard build/wire_study/ring-tt/run/spec/ring/tt*) doc/plots/tuning_wire_tt.png

crossings: $(CROSSING_RUNS)
	$(PYTHON) -m pllsim.study crossings build/crossings $(BASE) --source "$(BASE_SOURCE)" --out doc/crossings.rst

# one run of the bench named by the stem's first word, with the options $(1) of its case
define study_run
@mkdir -p $(@D)
git describe --always --dirty > $(@D)/commit
-bash -c '$(2) time signoff sim signoff/pll.toml $(word 1,$(subst -, ,$*)) $(1) --out $(@D)/run' > $(@D)/log 2>&1; \
	echo $$? > $@
endef

build/wire_study/%/rc: $(NETLISTS)
	$(call study_run,--corner $(word 2,$(subst -, ,$*)) --at cwire=0.30e-15)

build/crossings/%/rc: $(NETLISTS)
	$(call study_run,$(CROSSING_AT_$(word 2,$(subst -, ,$*))))

# yield over mismatch, outside CI: the seed parts of four benches over many seeds (PLL_SEEDS), one
# signoff sim a bench and corner, the offset bench first since its seeds cost most, and the model
# bench at the crossings as well: `make -j8 yield`
YIELD_SEEDS ?= 1-200
YIELD_OFFSET_SEEDS ?= 1-60
YIELD_RUNS := $(foreach b,offset model cp buffer,$(foreach c,tt ss ff,build/yield/$(b)-$(c)/rc)) \
	$(foreach x,$(CROSSINGS),build/yield/model-$(x)/rc)

yield: $(YIELD_RUNS)
	$(PYTHON) -m pllsim.yield_study build/yield --out doc/notes/yield.md --plot doc/plots/yield_bandwidth.png

build/yield/%/rc: $(NETLISTS)
	$(call study_run,$(or $(CROSSING_AT_$(word 2,$(subst -, ,$*))),--corner $(word 2,$(subst -, ,$*))),export PLL_SEEDS=$(if $(filter offset-%,$*),$(YIELD_OFFSET_SEEDS),$(YIELD_SEEDS));)

clean:
	rm -rf build
