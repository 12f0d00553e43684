# 4.0 GHz FFNSD ring PLL on ASAP7

PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists osdi rtl test check signoff loop-tt loop-full loop-full-tt loop-full-ss loop-full-ff logic-tables plots clean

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

test: netlists osdi
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/pll.toml

# the CI job: build, unit tests, then the whole sign-off
check: all test signoff

loop-tt: netlists
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) -m pllsim.plots lock build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_tt.png

# the whole transistor loop for 600 ns at every corner at a 3 ps largest step, outside CI
# (`make -j3 loop-full` runs the corners side by side, one core each)
loop-full: loop-full-tt loop-full-ss loop-full-ff
	$(PYTHON) -m pllsim.plots lock build/loop_full_tt/spec/loop_full/tt doc/plots/lock_full_tt.png

loop-full-tt loop-full-ss loop-full-ff: netlists
	signoff sim signoff/pll.toml loop_full --corner $(@:loop-full-%=%) --out build/loop_full_$(@:loop-full-%=%)

# the logic bench's tuning tables, from the ring bench of a sign-off run
RUN ?= build/signoff/pll
SOURCE ?= a sign-off run in $(RUN)
logic-tables:
	$(PYTHON) benches/logic/tables.py $(RUN) --source "$(SOURCE)"

plots: netlists
	signoff sim signoff/pll.toml ring --corner tt
	$(PYTHON) -m pllsim.plots tuning build/signoff/pll.sim.ring/spec/ring/tt doc/plots/tuning_tt.png

clean:
	rm -rf build
