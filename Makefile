# 4.0 GHz FFNSD ring PLL on ASAP7

PYTHON ?= python3
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists test check signoff loop-tt plots clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 with an empty netlist when a symbol is missing, so the check below makes that fail
build/%.spice: cells/%.sch cells/%.sym $(wildcard cells/devices/*.sym) xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@grep -qi '^[nrc]' $@ || { echo "netlist of $* has no devices"; rm -f $@; exit 1; }

test: netlists
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/pll.toml

# the CI job: unit tests, then the whole sign-off
check: test signoff

loop-tt: netlists
	signoff sim signoff/pll.toml loop --corner tt
	$(PYTHON) -m pllsim.plots lock build/signoff/pll.sim.loop/spec/loop/tt doc/plots/lock_tt.png

plots: netlists
	signoff sim signoff/pll.toml ring --corner tt
	$(PYTHON) -m pllsim.plots tuning build/signoff/pll.sim.ring/spec/ring/tt doc/plots/tuning_tt.png

clean:
	rm -rf build
