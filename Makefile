# Blaquad build: netlists, tests, benches and plots

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test loop loop-corners loop-behavioural plots signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem writes nothing where HOME has no .xschem, so give it one
build/netlist/%.spice: design/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) $<
	@test -s $@

test: netlists
	$(PYTHON) -m pytest -q tests

loop: netlists
	signoff sim signoff/blaquad.toml loop --corner $(CORNER)

signoff: netlists
	signoff run signoff/blaquad.toml

clean:
	rm -rf build

# The whole 1 us loop at the other corners, which CI leaves to ten reference cycles from lock
loop-corners: netlists
	signoff sim signoff/blaquad.toml loop --corner ss_hot,ff_cold -D full_loop=all -j 2

loop-behavioural:
	$(PYTHON) bench/loop.py --behavioural

# Datasheet plots from the typical-corner ring and loop runs
RUNS := build/signoff/blaquad.sim
plots: netlists
	signoff sim signoff/blaquad.toml ring --corner tt
	signoff sim signoff/blaquad.toml loop --corner tt
	$(PYTHON) doc/plots.py $(RUNS).ring/spec/ring/tt $(RUNS).loop/spec/loop/tt
