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
	$(PYTHON) -m maepix.plots build/signoff/maepix.sim.scan "make sim at tt, working tree of $$(git rev-parse --short HEAD)" --only scan --out doc/plots

# The configurations run side by side, because the core's DRC and LVS take
# about one core while the readout benches fill the rest. Each log is shown
# once its run ends.
check: all
	@mkdir -p build/check; status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/check/$$name.log 2>&1 & \
	  echo "$$! $$config" >> build/check/runs.$$$$; \
	done; \
	while read pid config; do \
	  wait $$pid; code=$$?; \
	  echo "== signoff run $$config (exit $$code)"; \
	  cat build/check/$$(basename $$config .toml).log; \
	  [ $$code -eq 0 ] || status=1; \
	done < build/check/runs.$$$$; \
	rm -f build/check/runs.$$$$; \
	exit $$status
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

doc/plots/core_layout.png: build/gds/core.gds scripts/layout_png.py maepix/plots.py
	$(PYTHON) -m maepix.plots build "make layout-png, working tree of $$(git rev-parse --short HEAD)" --only core_layout --gds $< --out doc/plots

# ---------------------------------------------------------------------------
# Datasheet plots and dynamics
# ---------------------------------------------------------------------------
.PHONY: plots dynamics

# The datasheet's plots from one sign-off run, which LABEL names in each
# footer, e.g. make plots LABEL="CI run of 708a93f, 2026-12-23".
RUN ?= build/signoff/maepix

plots:
	@test -n "$(LABEL)" || { echo "make plots needs LABEL, the name of the run in $(RUN)"; exit 1; }
	$(PYTHON) -m maepix.plots $(RUN) "$(LABEL)" --out doc/plots

# Full-scale step response and distortion on transistors, outside CI. Two
# benches at a time keep it to two ngspice runs. The report is
# build/signoff/dynamics/.
dynamics: all
	signoff run benches/dynamics.toml -j 2 --out build/signoff/dynamics

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
# Long records on the readout model, outside CI. The model bench writes the
# parameters from its block runs at MODEL_CORNER, and each record prints its
# cases and writes them to $(MODEL_OUT). A case that misses is printed as
# missed and fails the target after every record has run.
MODEL_CORNER     ?= tt
MODEL_OUT        ?= build/model
MODEL_RUN         = $(MODEL_OUT)/$(MODEL_CORNER)
MODEL_PARAMETERS  = $(MODEL_RUN)/spec/model/$(MODEL_CORNER)/model_parameters.json
MODEL_RECORDS     = steps cells record

.PHONY: model-parameters model-records $(MODEL_RECORDS:%=model-%)

model-parameters: $(MODEL_PARAMETERS)

$(MODEL_PARAMETERS): | all
	signoff sim signoff/maepix.toml model --corner $(MODEL_CORNER) --out $(MODEL_RUN)
	@test -s $@ || { echo "the model bench wrote no $@"; exit 1; }

$(MODEL_RECORDS:%=model-%): model-%: $(MODEL_PARAMETERS)
	$(PYTHON) -m maepix.model $* $(MODEL_PARAMETERS) $(MODEL_OUT)/$*_$(MODEL_CORNER).txt

model-records: $(MODEL_PARAMETERS)
	@status=0; for record in $(MODEL_RECORDS); do \
	  echo "== model $$record at $(MODEL_CORNER)"; \
	  $(PYTHON) -m maepix.model $$record $(MODEL_PARAMETERS) $(MODEL_OUT)/$${record}_$(MODEL_CORNER).txt || status=1; \
	done; exit $$status
