# ---------------------------------------------------------------------------
# Makefile  maepix build, simulation and checks
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PDK_ROOT

PYTHON  ?= python3
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES   = ota_shared pixel gain_stage mux tia vref injector inv33 lu_guard

NETLISTS = $(LEAVES:%=build/spice/%.spice)

.PHONY: all netlists sim check clean crossings
.SECONDARY:

all: netlists build/spice/chsel.spice build/synth/chsel.vvp layout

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


# Corner crossings, outside CI. The report is build/signoff/crossings/.
crossings: all
	signoff run benches/crossings.toml --out build/signoff/crossings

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

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/gds/core.gds build/spice/core_schematic.spice

check: layout

# Magic leaves the rhigh implant marks out of its GDS; marks.py adds them.
build/gds/core.gds: layout/core.tcl layout/marks.py build/xschem/pixel.spice build/xschem/ota_shared.spice
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/gds/core.log 2>&1 || \
	  { tail -20 build/gds/core.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/core.log; exit 1; }
	$(PYTHON_EXE) layout/marks.py $@ $@

# The schematic that LVS holds the core to: no estimated wire loads.
build/spice/core_schematic.spice: spice/core.spice build/xschem/pixel.spice build/xschem/ota_shared.spice
	@mkdir -p build/spice
	{ echo "* core, pixel and ota_shared from the xschem netlists, without wire loads"; \
	  sed '/^\*/d' spice/core.spice; cat build/xschem/pixel.spice build/xschem/ota_shared.spice; } > $@

layout-png: doc/plots/core_layout.png

doc/plots/core_layout.png: build/gds/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
