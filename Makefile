# Blaquad build: netlists, tests, benches and plots

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists test loop signoff clean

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
