PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout test pytest signoff startup clean

all: startup

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt and ends the file with .end, so both
# are undone to let upper levels and benches include the netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	rm -f build/xschem/$*.raw.spice

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/pump_core.tcl < /dev/null > magic.log
	test -s build/layout/pump_core.gds

startup: netlists layout
	signoff sim signoff/agapump.toml startup --corner tt

# Crossing corners outside CI, three simulations at a time
.PHONY: crossings
crossings: netlists layout
	$(PYTHON) crossings/run.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlists layout pytest signoff

clean:
	rm -rf build
