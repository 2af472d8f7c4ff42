# kahvi-rail

CONFIG := signoff/kahvi-rail.toml
TCLSH ?= tclsh

.PHONY: sim check test signoff ratios step-codes crossings mismatch-blocks plots model layout layout-png layout-rules clean

# Run the load step at the typical corner and print its figures.
sim:
	signoff sim $(CONFIG) step --corner typical

# Draw the blocks of the core from their KLayout scripts into build/gds.
BLOCK_LAYOUTS := pass div cmp cmpo sinkclamp
LAYOUTS := $(BLOCK_LAYOUTS) core
KLAYOUT ?= klayout
KLAYOUT_ENV = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

# The core places its blocks from their GDS.
build/gds/core.gds: $(BLOCK_LAYOUTS:%=build/gds/%.gds)

# Measure latch-up tie distance (LU.b) and wide-line spacing (Metal1, Metal2) on the drawn blocks.
layout-rules: layout
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r layout/rules.py

# Draw the blocks again and write their pictures into doc/.
layout-png:
	mkdir -p build/gds
	for block in $(LAYOUTS); do $(KLAYOUT_ENV) LAYOUT_PNG=1 $(KLAYOUT) -zz -r layout/$$block.py || exit 1; done

# Run the Tcl tests, signoff on every configuration, and print the pending list.
check:
	$(TCLSH) scripts/check.tcl

test:
	$(TCLSH) tests/trim.test
	$(TCLSH) tests/model.test

signoff:
	signoff run $(CONFIG)

# Regenerate the divider-ratio table from circuit/div.spice.
ratios: trim/ratios.tcl

trim/ratios.tcl: circuit/div.spice trim/make_ratios.tcl
	$(TCLSH) trim/make_ratios.tcl

# Run the load step at trim codes 0 and 15 at slow_cold (design review R6); record the result.
step-codes:
	$(TCLSH) scripts/step_codes.tcl

# Run each block's bench at the corner crossings and record the results in doc/corner-crossings.md.
crossings:
	$(TCLSH) scripts/crossings.tcl

# Run the two comparators' benches over five mismatch samples at typical; print their spread.
mismatch-blocks:
	signoff sim $(CONFIG) cmp --corner typical --samples 5 -j 2 --out build/mismatch/cmp
	signoff sim $(CONFIG) cmpo --corner typical --samples 5 -j 2 --out build/mismatch/cmpo

# Extract the model's parameters from block runs at typical and run its load step in Icarus.
model:
	signoff sim $(CONFIG) model --corner typical

# Run the benches at typical on the schematic and draw the datasheet plots into doc/.
plots:
	command -v gnuplot >/dev/null || (apt-get update -q && apt-get install -y -q gnuplot-nox)
	$(TCLSH) scripts/plots.tcl

clean:
	rm -rf build
