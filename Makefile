PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
BLOCKS := $(filter-out lib,$(basename $(notdir $(wildcard layout/*.tcl))))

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

# Every script but the shared primitives draws one block into build/layout/BLOCK.gds.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
	  echo "magic layout/$$block.tcl"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	    ../../layout/$$block.tcl < /dev/null > $$block.log 2>&1) || { tail -20 build/layout/$$block.log; exit 1; }; \
	  test -s build/layout/$$block.gds || { tail -20 build/layout/$$block.log; echo "no $$block.gds"; exit 1; }; \
	done

startup: netlists layout
	signoff sim signoff/agapump.toml startup --corner tt

# Crossing corners outside CI, three simulations at a time
.PHONY: crossings
crossings: netlists layout
	$(PYTHON) crossings/run.py

# Model sweeps over f, switch width and load, outside CI, from the model bench at tt and ff_hot
.PHONY: sweeps
sweeps: netlists layout
	signoff sim signoff/agapump.toml model --corner tt --out build/sweeps/tt
	signoff sim signoff/agapump.toml model --corner ff_hot --out build/sweeps/ff_hot
	$(PYTHON) -m model.sweeps --out build/sweeps --jobs 4 \
		--blocks tt=build/sweeps/tt/spec/model/tt/parameters.json \
		--blocks ff_hot=build/sweeps/ff_hot/spec/model/ff_hot/parameters.json

# Core and LDO benches on the resistance-and-capacitance extraction beside the capacitance-only one, outside CI.
# Three simulations run at once: both core rc corners, and the short core c runs and the LDO runs one after the other.
.PHONY: rc
rc: netlists layout
	rm -rf build/rc
	mkdir -p build/rc
	@status=0; pids=""; \
	for corner in tt ff_hot; do \
	  signoff sim rc/pump_core_rc.toml pump_core --corner $$corner --out build/rc/rc_$$corner > build/rc/rc_$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	{ for corner in tt ff_hot; do \
	  signoff sim signoff/pump_core.toml pump_core --corner $$corner --out build/rc/c_$$corner > build/rc/c_$$corner.log 2>&1 || exit 1; \
	done; \
	for corner in tt ff_hot; do \
	  signoff sim signoff/ldo.toml ldo_block --corner $$corner --out build/rc/ldo_c_$$corner > build/rc/ldo_c_$$corner.log 2>&1 || exit 1; \
	  signoff sim rc/ldo_rc.toml ldo_block --corner $$corner --out build/rc/ldo_rc_$$corner > build/rc/ldo_rc_$$corner.log 2>&1 || exit 1; \
	done; } & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	cat build/rc/c_tt.log build/rc/c_ff_hot.log build/rc/rc_tt.log build/rc/rc_ff_hot.log; \
	cat build/rc/ldo_c_tt.log build/rc/ldo_c_ff_hot.log build/rc/ldo_rc_tt.log build/rc/ldo_rc_ff_hot.log; \
	$(PYTHON) -m rc.table --runs build/rc || status=1; \
	exit $$status

# Datasheet curves from the runs that the last whole sign-off left
.PHONY: curves
curves:
	$(PYTHON) plots/datasheet.py --runs build/signoff/agapump/spec

pytest:
	$(PYTHON) -m pytest -q tests

# The whole circuit's configuration runs on every core while the four block configurations run one after another
# beside it on one core, so that on two cores as on eight no long run is left alone on one core at the end. Each
# log is printed once all have ended.
CORES ?= $(shell nproc)
BLOCK_CONFIGS := $(filter-out signoff/agapump.toml,$(CONFIGS))

signoff: netlists layout
	@echo "signoff: agapump on $(CORES) cores, the block configurations on one, one after another"; \
	status=0; \
	signoff run -j $(CORES) signoff/agapump.toml > build/agapump.signoff.log 2>&1 & main=$$!; \
	for config in $(BLOCK_CONFIGS); do \
	  signoff run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	done; \
	wait $$main || status=1; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

test: netlists layout pytest signoff

clean:
	rm -rf build
