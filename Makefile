# kahvi-rail

CONFIG := signoff/kahvi-rail.toml
TCLSH ?= tclsh

.PHONY: sim check test signoff ratios step-codes clean

# Run the load step at the typical corner and print its figures.
sim:
	signoff sim $(CONFIG) step --corner typical

# Run the Tcl tests, signoff on every configuration, and print the pending list.
check:
	$(TCLSH) scripts/check.tcl

test:
	$(TCLSH) tests/trim.test

signoff:
	signoff run $(CONFIG)

# Regenerate the divider-ratio table from circuit/div.spice.
ratios: trim/ratios.tcl

trim/ratios.tcl: circuit/div.spice trim/make_ratios.tcl
	$(TCLSH) trim/make_ratios.tcl

# Run the load step at trim codes 0 and 15 at slow_cold (design review R6); record the result.
step-codes:
	$(TCLSH) scripts/step_codes.tcl

clean:
	rm -rf build
