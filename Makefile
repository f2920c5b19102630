# Bandgap reference on IHP SG13G2: device characterisation, netlist and layout from the
# specification, then sign-off and the unit tests.

SPEC    ?= spec/bandgap.yaml
DESIGN  ?= spec/bandgap.start.json
CABIN   := tclsh bin/cabin
PYTHON  ?= python3
CHAR    := build/char/fits.json
GDS     := build/gds/bandgap.gds
TC_RUN  := build/signoff/bandgap/spec
SEEDS   ?= 200

.PHONY: all spec char netlist layout proof signoff box matching unit test clean

all: spec char netlist layout

spec:
	$(CABIN) spec $(SPEC) > /dev/null

char: $(CHAR)

$(CHAR): $(SPEC) lib/cabin/characterise.tcl lib/cabin/fit.tcl lib/cabin/ngspice.tcl
	$(CABIN) characterise -spec $(SPEC)

netlist: spec
	$(CABIN) netlist -design $(DESIGN) -out cells

layout: $(GDS)

$(GDS): $(DESIGN) $(wildcard layout/*.py) lib/cabin/layout.tcl
	$(CABIN) layout -design $(DESIGN) -out $@

proof: char netlist
	$(CABIN) proof -design $(DESIGN)

signoff: all
	signoff run signoff/bandgap.toml

# The tc bench's own figure at tt against a recomputation from its VREF(T) table
box: signoff
	$(PYTHON) scripts/box_tc.py $(TC_RUN)/tc/tt/vref_t.txt --values $(TC_RUN)/values.csv --corner tt

# VREF sigma by device group on the netlist that the last signoff run extracted, against the
# terms of build/design/bandgap.json. At 200 seeds a group it runs 800 simulations, so make test
# leaves it out.
matching:
	$(CABIN) matching -seeds $(SEEDS)

unit: char netlist
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	tclsh tests/all.tcl

test: signoff box unit

clean:
	rm -rf build
