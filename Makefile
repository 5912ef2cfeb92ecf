# ============================================================================
# Makefile   build, benches and tests of dllx4
# ============================================================================

SHELL   := bash

CELLS   := refsplit delaystage tapbuf replicabias pfd chargepump loopfilter \
           phasemixer combiner outbuf dutymon locksampler clkdiv
VENV    := .venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/dllx4.toml
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc \
           --tcl 'set undo_type memory; set top_is_subckt 1'
NETLIST := $(CELLS:%=build/netlist/%.spice)

# xschem runs started together can cut a netlist short
.NOTPARALLEL:

.PHONY: all netlist venv test pytest signoff loop tuning-plot bench pending clean

all: netlist venv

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

netlist: $(NETLIST)

# xschem exits 1 with no netlist where HOME has no .xschem
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/sym/*.sym) xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	$(XSCHEM) -o build/netlist $<
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || \
		{ echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Benches and tests
# ----------------------------------------------------------------------------

loop: netlist venv
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m dllx4.plots lock build/signoff/dllx4.sim.loop/spec/loop/tt doc/plots/lock_transient.png

tuning-plot: netlist venv
	signoff sim $(CONFIG) tuning --corner tt
	$(PYTHON) -m dllx4.plots tuning build/signoff/dllx4.sim.tuning/spec/tuning/tt doc/plots/tuning_curves.png

bench: netlist venv
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: netlist venv
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: netlist venv
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log; \
		status=$${PIPESTATUS[0]}; \
		echo; echo "signoff/pending:"; cat signoff/pending; \
		tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
		exit $$status

clean:
	rm -rf build
