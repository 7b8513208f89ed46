# ---------------------------------------------------------------------------
# Makefile.inc  channel controller synthesis to a kit-cell netlist
# ---------------------------------------------------------------------------

YOSYS ?= yosys

# Kit cells in the synthesised netlist. The rule below fails when synthesis
# picks another set, so the simulation cell lists can be taken from here.
CHSEL_CELLS = \
	sg13g2_a21o_1   sg13g2_a21oi_1  sg13g2_a22oi_1  sg13g2_and2_1 \
	sg13g2_and3_1   sg13g2_dfrbpq_1 sg13g2_inv_1    sg13g2_mux2_1 \
	sg13g2_nand2b_1 sg13g2_nand3_1  sg13g2_nand3b_1 sg13g2_nor2_1 \
	sg13g2_nor2b_1  sg13g2_nor3_1   sg13g2_nor4_1   sg13g2_o21ai_1 \
	sg13g2_or2_1    sg13g2_or3_1    sg13g2_tiehi    sg13g2_xnor2_1 \
	sg13g2_xor2_1

.PHONY: chsel

chsel: build/spice/chsel.spice

# abc writes its scratch files under TMPDIR.
build/spice/chsel.spice build/spice/chsel.cells build/synth/chsel.v &: rtl/chsel.sv synth/chsel.tcl
	@mkdir -p build/synth build/spice
	TMPDIR=/tmp $(YOSYS) -q -l build/synth/chsel.log -c synth/chsel.tcl
	@printf '%s\n' $(CHSEL_CELLS) | diff - build/spice/chsel.cells || \
	  { echo "CHSEL_CELLS does not match build/spice/chsel.cells"; rm -f build/spice/chsel.spice; exit 1; }
