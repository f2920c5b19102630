# Bandgap reference on IHP SG13G2: netlist and layout from the specification,
# then sign-off and the unit tests.

SPEC    ?= spec/bandgap.yaml
DESIGN  ?= spec/bandgap.start.json
CABIN   := tclsh bin/cabin
GDS     := build/gds/bandgap.gds

.PHONY: all spec netlist layout signoff unit test clean

all: spec netlist layout

spec:
	$(CABIN) spec $(SPEC) > /dev/null

netlist: spec
	$(CABIN) netlist -design $(DESIGN) -out cells

layout: $(GDS)

$(GDS): $(DESIGN) $(wildcard layout/*.py) lib/cabin/layout.tcl
	$(CABIN) layout -design $(DESIGN) -out $@

signoff: all
	signoff run signoff/bandgap.toml

unit:
	tclsh tests/all.tcl

test: signoff unit

clean:
	rm -rf build
