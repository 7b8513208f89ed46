# ---------------------------------------------------------------------------
# Makefile  maepix build, simulation and checks
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   = ota_shared pixel gain_stage mux tia vref injector inv33

NETLISTS = $(LEAVES:%=build/spice/%.spice)

.PHONY: all netlists sim check clean
.SECONDARY:

all: netlists build/spice/chsel.spice

netlists: $(NETLISTS)

# Leaf schematics to SPICE
# xschem exits 1 without a netlist when $HOME has no .xschem folder, so it is made first.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

build/spice/%.spice: build/xschem/%.spice scripts/wireload.py
	@mkdir -p build/spice
	$(PYTHON) scripts/wireload.py $< $@

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
-include synth/Makefile.inc

# ---------------------------------------------------------------------------
# Simulation and sign-off
# ---------------------------------------------------------------------------
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))


sim: all
	signoff sim signoff/maepix.toml scan --corner tt
	$(PYTHON) -m maepix.plots scan build/signoff/maepix.sim.scan/spec/scan/tt/scan_1/scan.dat doc/plots/scan_tt.png

check: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	$(PYTHON) -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
