# ----------------------------------------------------------------------------
# Makefile  build and test of the kiltank oscillator cores
# ----------------------------------------------------------------------------
SPEC    ?= specs/osc1.tcl
CONFIG  ?= signoff/lcosc.toml
PYTHON  ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlist test unit signoff bias tables agreement access spacing clean

# netlist and layout of the chapter's oscillator
all:
	bin/kiltank size $(SPEC)

netlist:
	bin/kiltank size $(SPEC) --no-layout

unit:
	tclsh tests/all.tcl

signoff: all
	signoff run $(CONFIG)

# The unit tests run beside the sign-off, whose log is printed after
# theirs, so that its verdict stays the last line.
test: all
	signoff run $(CONFIG) > build/signoff.out 2>&1 & signoff=$$!; \
	tclsh tests/all.tcl; unit_status=$$?; \
	wait $$signoff; signoff_status=$$?; \
	cat build/signoff.out; \
	[ $$unit_status -eq 0 ] && [ $$signoff_status -eq 0 ]

clean:
	rm -rf build

# schematic operating points at every corner
bias: netlist
	for corner in tt ss_hot ss_cold ff_cold ff_hot; do tclsh tools/bias_op.tcl $$corner || exit 1; done

# gm/id tables of the low-voltage MOSFETs and rppd at the corners
tables:
	tclsh tools/tables.tcl
	tclsh tools/rppd_corners.tcl

# predicted AH0, tail current and swing against the last sign-off run
agreement:
	tclsh tools/agreement.tcl build/lcosc/sizing.tcl build/signoff/lcosc/spec/values.csv

# extracted access resistance against the 5% budget and the sizing allowances
access:
	tclsh tools/access.tcl build/signoff/lcosc/netlists/lcosc.spice -sizing build/lcosc/sizing.tcl -limit 0.05

# metal spacing beside wide lines in the built layout
spacing:
	$(PYTHON) tools/wide_spacing.py build/lcosc/lcosc.gds lcosc
