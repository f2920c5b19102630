# Bandgap reference on IHP SG13G2: device characterisation, netlist and layout from the
# specification, then sign-off and the unit tests.

SPEC    ?= spec/bandgap.yaml
DESIGN  ?= build/design/bandgap.json
CABIN   := tclsh bin/cabin
PYTHON  ?= python3
CHAR    := build/char/fits.json
GDS     := build/gds/bandgap.gds
TC_RUN  := build/signoff/bandgap/spec
SEEDS   ?= 200

.PHONY: all spec char size netlist layout proof signoff box report matching naming loop-crossings unit test clean

all: spec char size netlist layout

spec:
	$(CABIN) spec $(SPEC) > /dev/null

char: $(CHAR)

$(CHAR): $(SPEC) lib/cabin/characterise.tcl lib/cabin/mos.tcl lib/cabin/fit.tcl lib/cabin/ngspice.tcl
	$(CABIN) characterise -spec $(SPEC)

size: $(DESIGN)

$(DESIGN): $(CHAR) $(SPEC) spec/startup.json spec/crossings.toml signoff/bandgap.toml \
		lib/cabin/size.tcl lib/cabin/predict.tcl lib/cabin/netlist.tcl lib/cabin/amplifier.tcl lib/cabin/noise.tcl \
		lib/cabin/loop.tcl lib/cabin/mos.tcl
	$(CABIN) size -spec $(SPEC) -out $@

netlist: spec $(DESIGN)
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

# Predicted box TC beside the extracted block's at every corner, and the crossings run on it
report: signoff
	$(CABIN) report

# VREF sigma by device group on the netlist that the last signoff run extracted, against the
# terms of build/design/bandgap.json. At 200 seeds a group it runs 800 simulations, so make test
# leaves it out.
matching:
	$(CABIN) matching -seeds $(SEEDS)

# Every bench at every corner, each planted fault's copy on the bench of its row, and 120 fresh
# Monte Carlo seeds, on six fresh extractions each, compared figure by figure. 6746 s for
# dc6dd22 on 6 to 8 cores, so make test leaves it out.
naming: all
	$(CABIN) naming

# Loop bench at the two unlocked crossings of spec/crossings.toml, on the netlist that the last
# signoff run extracted; outside make test
loop-crossings:
	tclsh scripts/loop_crossings.tcl

unit: char size netlist
	$(PYTHON) -m pytest -q -p no:cacheprovider tests
	tclsh tests/all.tcl

test: signoff box report unit

clean:
	rm -rf build
