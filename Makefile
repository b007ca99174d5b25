# Blaquad build: netlists, tests, benches and plots

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CORNER ?= tt

LEAVES := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists layout extracted test loop loop-full loop-corners loop-behavioural iq-samples plots signoff clean

all: netlists

netlists: $(NETLISTS)

# xschem writes nothing where HOME has no .xschem, so give it one
build/netlist/%.spice: design/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath $(dir $@)) $<
	@test -s $@

# Magic layouts: layout/CELL.tcl draws build/layout/CELL.mag, its generated devices and CELL.gds. Magic exits 0
# even when the script stops on an error, so the old outputs go first and a missing GDS fails the rule. Magic
# writes rppd without EXTBlock, which extblock.py adds in KLayout.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.gds build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.log 2>&1
	@test -s build/layout/$*.gds || { tail -n 20 build/layout/$*.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/$*.gds

# The drawn cells' extractions with their parallel fingers merged, which blaquad.toml and the cells' own
# configurations simulate. Magic's extraction comes from a configuration of the cell without that netlist, since
# signoff asks for a configuration's extracted netlist before it extracts.
extracted: build/extracted/blq_s2c.merged.spice build/extracted/blq_div2.merged.spice

build/extracted/%.merged.spice: build/layout/%.gds build/netlist/%.spice layout/merge_fingers.py
	@mkdir -p build/extract
	printf 'include = "signoff/$*.limits.toml"\n[library]\ncells = ["$*"]\nschematic = "build/netlist/{cell}.spice"\nlayout = "build/layout/{cell}.gds"\n' > build/extract/$*.toml
	signoff extract build/extract/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

test: netlists
	$(PYTHON) -m pytest -q tests

# Every target that simulates builds the drawn cells' extracted netlists first, since its benches hold them.
loop: netlists extracted
	signoff sim signoff/blaquad.toml loop --corner $(CORNER)

signoff: netlists extracted
	signoff run signoff/blaquad.toml

clean:
	rm -rf build

# The whole 1 us transistor loop, which CI replaces by the settling run and ten transistor cycles. It takes about
# 90 CPU minutes a corner, past the loop bench's time-out, so it runs under a configuration with more patience.
LOOP_JOBS ?= 1
loop-full: netlists extracted
	printf 'include = "signoff/blaquad.toml"\npatience = 4\n' > build/loop_full.toml
	signoff sim build/loop_full.toml loop --corner $(CORNER) -D loop_run=full -j $(LOOP_JOBS)

loop-corners:
	$(MAKE) loop-full CORNER=ss_hot,ff_cold LOOP_JOBS=2

loop-behavioural:
	$(PYTHON) bench/loop.py --behavioural

# Datasheet plots from the typical-corner ring and loop runs
RUNS := build/signoff/blaquad.sim
plots: netlists extracted
	signoff sim signoff/blaquad.toml ring --corner tt
	signoff sim signoff/blaquad.toml loop --corner tt
	$(PYTHON) doc/plots.py $(RUNS).ring/spec/ring/tt $(RUNS).loop/spec/loop/tt

# The iq bench over 120 further mismatch draws at tt (seed 2), beyond the 30 that sign-off takes. About 90 to 140 CPU
# minutes, so it stays outside CI; doc/quadrature.rst records its last run.
IQ_SAMPLES ?= 120
IQ_SEED ?= 2
iq-samples: netlists extracted
	signoff sim signoff/blaquad.toml iq --corner tt --samples $(IQ_SAMPLES) --seed $(IQ_SEED) --out build/iq_samples

# Control logic mapped onto sg13g2_stdcell; fails on a latch or a cell that is not the library's
.PHONY: rtl rtl-bench flow flow-bench ring-tables crossings
rtl:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/yosys.log -c rtl/map.tcl
	@tail -n 4 build/rtl/blq_logic.stat

rtl-bench:
	signoff sim signoff/blaquad.toml rtl --corner tt

# Stock OpenROAD flow in build/flow, with its figures at the slow and fast libraries
flow:
	$(PYTHON) flow/run.py

flow-bench:
	signoff sim signoff/blaquad.toml flow --corner tt

# Ring tables of the logic bench, remade from the ring bench. The bench exits non-zero while ring_drift_margin is
# missed, so only a missing table stops the copy.
ring-tables: netlists extracted
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/blaquad.toml ring --corner $$corner; \
	  cp $(RUNS).ring/spec/ring/$$corner/ring_table.csv tests/cases/ring/$$corner.csv || exit 1; \
	done

# Shortest benches at the crossings that the specification's ranges allow, outside CI (doc/crossings.rst)
CROSSING_BENCHES ?= ring divider tspc
crossings: netlists extracted
	printf 'include = "signoff/blaquad.toml"\n' > build/crossings.toml
	printf '[[corner]]\nname = "%s"\nprocess = "%s"\nvdd = %s\ntemp = %s\nres = "%s"\ncap = "%s"\nhbt = "%s"\nparams = {vdd_ring = %s}\n' \
	  ss_cold_low ss 1.14 -40 wcs wcs wcs 2.375 ff_hot_low ff 1.14 125 bcs bcs bcs 2.375 \
	  ss_passives_fast ss 1.2 27 bcs bcs bcs 2.5 ff_passives_slow ff 1.2 27 wcs wcs wcs 2.5 >> build/crossings.toml
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim build/crossings.toml $$bench --corner ss_cold_low,ff_hot_low,ss_passives_fast,ff_passives_slow -j 2; \
	done
