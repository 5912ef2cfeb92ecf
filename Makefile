# ============================================================================
# Makefile   build, benches and tests of dllx4
# ============================================================================

SHELL   := bash

CELLS   := refsplit delaystage tapbuf replicabias pfd chargepump loopfilter \
           phasemixer combiner outbuf dutymon locksampler clkdiv
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/dllx4.toml
CONFIGS := $(filter-out %.limits.toml %.benches.toml,$(wildcard signoff/*.toml))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set undo_type memory; set top_is_subckt 1'
NETLIST := $(CELLS:%=build/netlist/%.spice)
SPLIT   := $(CELLS:%=build/netlist/split/%.spice)

# xschem runs started together can cut a netlist short
.NOTPARALLEL:

.PHONY: all deck netlist venv test pytest signoff loop loop-slow loop-logic loop-standby params tuning-plot \
        plots bench pending clean crossings wire2x-long margins phases-mc-long datasheet flow ripple-blocks

all: netlist deck venv

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Leaf netlists
# ----------------------------------------------------------------------------

netlist: $(SPLIT) $(NETLIST)

.PRECIOUS: build/netlist/split/%.spice

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/split/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym) xschem/xschemrc
	@mkdir -p build/netlist/split "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist/split $<
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || \
		{ echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# The decks take each group of parallel one-fin instances as one device
build/netlist/%.spice: build/netlist/split/%.spice dllx4/merge.py
	python3 -m dllx4.merge $< $@ || { rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Bench decks by hand at tt
# ----------------------------------------------------------------------------

# Every deck under benches/ includes these two files, which signoff replaces
# with each corner's own: SPICE_USERINIT_DIR=build/deck ngspice benches/X.sp
deck: build/deck/header.spice build/deck/cells.spice build/deck/.spiceinit build/deck/loop_logic.vvp

build/deck/header.spice: Makefile
	@mkdir -p build/deck
	printf '%s\n' '* tt, for bench decks run by hand (made by make deck)' \
		'.include $(PDK_ROOT)/asap7/models/ngspice/7nm_TT.pm' '.option seed=1' '.temp 25' \
		'.param vdd=0.7' '.param cscale=1.0' '.param rscale=1.0' '.param wire=1.0' > $@

build/deck/cells.spice: $(NETLIST)
	@mkdir -p build/deck
	cat $^ > $@

build/deck/.spiceinit: Makefile
	@mkdir -p build/deck
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' \
		'osdi $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi' > $@

# d_cosim loads the logic's image from the folder that the deck runs in; the
# RTL has no timescale of its own and takes the wrapper's
build/deck/loop_logic.vvp: benches/loop_logic_ctrl.sv rtl/dllx4_ctrl.sv
	@mkdir -p build/deck
	iverilog -g2012 -Wall -Wno-timescale -s loop_logic_ctrl -o $@ $^

# ----------------------------------------------------------------------------
# Benches and tests
# ----------------------------------------------------------------------------

# The loop runs for minutes with its output held by signoff, so its progress
# file is shown as it grows. A missed row still ends with the figures and the
# plot; only a loop that did not run fails.
loop: netlist venv
	@$(call run-loop,loop,doc/plots/lock_transient.png)

loop-slow: netlist venv
	@$(call run-loop,loop_slow,build/plots/lock_transient_slow.png)

# The analog top with the control logic in Icarus, from reset to LOCKED; the
# run fails when LOCKED does not read 1 within its cycle limit
loop-logic: netlist venv
	@run=build/signoff/dllx4.sim.loop_logic/spec/loop_logic/tt; \
	rm -f $$run/loop_logic_progress.txt; \
	echo "loop_logic: analog top and control logic from reset to LOCKED at tt"; \
	signoff sim $(CONFIG) loop_logic --corner tt & sim=$$!; \
	shown=0; \
	while kill -0 $$sim 2>/dev/null; do \
		sleep 10; \
		lines=$$(cat $$run/loop_logic_progress.txt 2>/dev/null | wc -l); \
		if [ $$lines -gt $$shown ]; then tail -n +$$((shown + 1)) $$run/loop_logic_progress.txt; shown=$$lines; fi; \
	done; \
	wait $$sim; status=$$?; \
	if [ $$status -ne 0 ]; then echo "loop_logic: signoff sim exit $$status"; exit 1; fi

# Lock, 40 ns of standby and the relock on transistors at tt, from the
# model's lock point; the cycles after the release are printed
loop-standby: netlist venv
	signoff sim $(CONFIG) loop_standby --corner tt 2>&1 | tee build/loop-standby.log; exit $${PIPESTATUS[0]}

define run-loop
run=build/signoff/dllx4.sim.$(1)/spec/$(1)/tt; \
rm -f $$run/loop_errors.csv $$run/loop_progress.txt; \
echo "$(1): block simulations, then the closed loop on transistors"; \
signoff sim $(CONFIG) $(1) --corner tt & sim=$$!; \
shown=0; \
while kill -0 $$sim 2>/dev/null; do \
	sleep 10; \
	lines=$$(cat $$run/loop_progress.txt 2>/dev/null | wc -l); \
	if [ $$lines -gt $$shown ]; then tail -n +$$((shown + 1)) $$run/loop_progress.txt; shown=$$lines; fi; \
done; \
wait $$sim; status=$$?; \
if [ ! -f $$run/loop_errors.csv ]; then echo "$(1): the loop did not run (signoff sim exit $$status)"; exit 1; fi; \
$(PYTHON) -m dllx4.plots lock $$run $(2) && echo "$(1): plot in $(2)"; \
if [ $$status -ne 0 ]; then echo "$(1): signoff sim exit $$status, a row is missed"; fi
endef

# Parameter sets of the loop model for the logic bench, from block simulations
params: netlist venv
	$(PYTHON) -m dllx4.paramgen

# Datasheet plots from the run folders of the last make test
RUN := build/signoff/dllx4/spec
plots: venv
	$(PYTHON) -m dllx4.plots tuning $(RUN)/tuning/tt doc/plots/tuning_curves.png
	$(PYTHON) -m dllx4.plots lock $(RUN)/loop/tt doc/plots/lock_transient.png
	$(PYTHON) -m dllx4.plots jitter $(RUN)/model doc/plots/jitter_by_source.png

tuning-plot: netlist venv
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) -m dllx4.plots tuning build/signoff/dllx4.sim.tuning/spec/tuning/tt doc/plots/tuning_curves.png

bench: netlist venv
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

# The flow works in build/flow and draws the routed layout
flow: venv
	$(PYTHON) benches/flow.py --work build/flow --png doc/plots/logic_layout.png

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: netlist venv
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Every configuration runs; either one ending FAIL or ERROR fails the test
test: netlist venv
	$(PYTHON) -m pytest -q tests
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
		tail -n 1 build/signoff-$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# ----------------------------------------------------------------------------
# Recorded runs beyond CI
# ----------------------------------------------------------------------------

# Each writes its table into doc/notes.md, failures included
crossings: netlist venv
	$(PYTHON) -m dllx4.sweeps crossings

wire2x-long: netlist venv
	$(PYTHON) -m dllx4.sweeps wire2x-long

# 32 seeds, and one seed of the merged deck against one whose interval Y1 to
# Y2 is drawn as separate instances
phases-mc-long: netlist venv
	signoff sim $(CONFIG) phases_mc_long --corner tt 2>&1 | tee build/phases-mc-long.log; exit $${PIPESTATUS[0]}

# Supply ripple on each block's supply alone, beside the whole chain, at tt
ripple-blocks: netlist venv
	signoff sim $(CONFIG) ripple_blocks --corner tt 2>&1 | tee build/ripple-blocks.log

# Tables of the datasheet and the README from the last make test and make wire2x-long
margins: venv
	$(PYTHON) -m dllx4.margins

datasheet: margins
	$(PYTHON) -m dllx4.datasheet

clean:
	rm -rf build
