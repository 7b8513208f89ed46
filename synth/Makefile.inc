# ---------------------------------------------------------------------------
# Makefile.inc  channel controller synthesis to a kit-cell netlist
# ---------------------------------------------------------------------------

YOSYS ?= yosys

# Kit cells in the synthesised netlist. The rule below fails when synthesis
# picks another set.
CHSEL_CELLS = \
	sg13g2_a21o_1   sg13g2_a21oi_1  sg13g2_a22oi_1  sg13g2_and2_1 \
	sg13g2_and3_1   sg13g2_dfrbpq_1 sg13g2_inv_1    sg13g2_mux2_1 \
	sg13g2_nand2b_1 sg13g2_nand3_1  sg13g2_nand3b_1 sg13g2_nor2_1 \
	sg13g2_nor2b_1  sg13g2_nor3_1   sg13g2_nor4_1   sg13g2_o21ai_1 \
	sg13g2_or2_1    sg13g2_or3_1    sg13g2_tiehi    sg13g2_xnor2_1 \
	sg13g2_xor2_1

.PHONY: chsel

chsel: build/spice/chsel.spice build/synth/chsel.vvp

# abc writes its scratch files under TMPDIR.
build/spice/chsel.spice build/spice/chsel.cells build/synth/chsel.v &: rtl/chsel.sv synth/chsel.tcl
	@mkdir -p build/synth build/spice
	TMPDIR=/tmp $(YOSYS) -q -l build/synth/chsel.log -c synth/chsel.tcl
	@printf '%s\n' $(CHSEL_CELLS) | diff - build/spice/chsel.cells || \
	  { echo "CHSEL_CELLS does not match build/spice/chsel.cells"; rm -f build/spice/chsel.spice; exit 1; }

# ---------------------------------------------------------------------------
# Gate-level image for ngspice d_cosim
# ---------------------------------------------------------------------------

CELL_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
IVERILOG    ?= iverilog

# The netlist has no `timescale and runs in the 1 ns of the kit models only
# when it is compiled after them. In seconds its outputs never move inside a
# run. d_cosim takes its ports from the first top-level module, so -s keeps
# the unused kit models from becoming roots. Icarus prints 'sorry: ifnone'
# for the models' specify blocks and still builds, so the log is shown only
# on failure.
build/synth/chsel.vvp: build/synth/chsel.v
	$(IVERILOG) -g2012 -s chsel -o $@ \
	  $(CELL_VERILOG)/sg13g2_udp.v $(CELL_VERILOG)/sg13g2_stdcell.v $< \
	  > build/synth/chsel.iverilog.log 2>&1 || { cat build/synth/chsel.iverilog.log; rm -f $@; exit 1; }
	@grep -A1 '^S_.*scope module, "chsel" "chsel"' $@ | grep -q 'timescale -9 ' || \
	  { echo "chsel in $@ does not run in ns"; rm -f $@; exit 1; }

# ---------------------------------------------------------------------------
# Place and route
# ---------------------------------------------------------------------------

.PHONY: flow

# The stock OpenROAD flow on chsel by hand, with the flow bench's figures.
# The flow's own folders are under build/flow/orfs.
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow $(PYTHON) -m maepix.flow
