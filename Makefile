# KIRD build: leaf netlists from xschem, the control logic from RTL

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kird_att kird_bias kird_pre kird_dec kird_pwr kird_gap
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# xschem needs a writable ~/.xschem, and runs started together share the undo store unless it is kept in memory
XSCHEM_HOME := $(CURDIR)/build/xschem/home
XSCHEM := HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)

.PHONY: all netlists ctrl layout views layout-pictures datasheet requirements demo test crossings clean
all: netlists ctrl layout views

# Python packages for the measurement scripts, the model and the tests, in a virtual
# environment of the build: a distribution's python3 refuses pip outside one. Its bin
# comes first on PATH for every Python step, signoff's post and command benches too.
VENV := build/venv
VENV_STAMP := $(VENV)/requirements.txt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
requirements: $(VENV_STAMP)
$(VENV_STAMP): requirements.txt
	@rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# The CAN pattern at the typical corner, both rates and every common mode
demo: requirements all
	signoff sim signoff/kird.toml pattern --corner tt

# Unit tests and every sign-off configuration, side by side: signoff runs each configuration
# in build/signoff/NAME and plants its faults in copies, so the runs share nothing. Each run's
# output is kept in build/signoff/NAME.log and printed in turn once all have ended.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: requirements all
	@mkdir -p build/signoff
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); rm -f build/signoff/$$name.log build/signoff/$$name.rc; \
		( signoff run $$config > build/signoff/$$name.log 2>&1; echo $$? > build/signoff/$$name.rc ) & \
	done; \
	python3 -m pytest -q tests; tests=$$?; \
	wait; failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff/$$name.log; \
		test "$$(cat build/signoff/$$name.rc 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; failed=1; }; \
	done; \
	test $$tests = 0 && test $$failed = 0

# Every bench at the crossings of the corners, the trips over mismatch at both common-mode ends; outside CI
CROSSINGS := --corner ss_reslow,ff_reshigh
crossings: requirements all
	signoff sim benches/crossings/kird.toml trip delay noise supply powerdown wake startup bus pattern gap frame stability $(CROSSINGS)
	signoff sim benches/crossings/kird_att.toml att $(CROSSINGS)
	signoff sim benches/crossings/kird_pre.toml pre $(CROSSINGS)
	signoff sim benches/crossings/kird_dec.toml dec $(CROSSINGS)
	signoff sim benches/crossings/kird_bias.toml bias $(CROSSINGS)
	signoff sim benches/crossings/kird_pwr.toml pwr $(CROSSINGS)
	signoff sim benches/crossings/kird_gap.toml gap $(CROSSINGS)
	signoff sim benches/crossings/kird_macro.toml delay $(CROSSINGS)

# Datasheet plots in doc/ from their own signoff sim runs at tt (and ss_cold), about 13 minutes; outside CI
datasheet: requirements all
	python3 scripts/datasheet_plots.py

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; restore them so that ngspice can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	@rm -f build/xschem/$*.raw.spice

# Layouts: each Magic script draws its block from the kit's device generators, and
# layout/kird.tcl places the blocks and the routed kird_ctrl as the macro
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := kird_att kird_bias kird_pre kird_dec kird_pwr kird_gap
layout: $(DRAWN:%=build/layout/%.gds) build/layout/kird.gds

# The integrator's LEF abstract of the macro, pins and obstructions
views: build/layout/kird.lef
build/layout/kird.lef: build/layout/kird.gds layout/kird_lef.tcl
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kird_lef.tcl > kird_lef.log 2>&1 < /dev/null \
		|| { tail -20 kird_lef.log; exit 1; }
	@test -f $@ || { tail -20 build/layout/kird_lef.log; echo "layout/kird_lef.tcl wrote no $@"; exit 1; }

# PNGs of the layouts in doc/, with the Python that has the klayout module
PYTHON_EXE ?= python3
layout-pictures: layout
	$(PYTHON_EXE) scripts/layout_png.py $(DRAWN) kird

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -f $@ || { tail -20 build/layout/$*.log; echo "$< wrote no $@"; exit 1; }

# Control logic: the kit's stock OpenROAD flow, then the routed netlist as SPICE.
# Any change to the flow's inputs reruns it from the start, so that no stage is
# left over from an older run.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/kird_ctrl/base
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
ctrl: $(FLOW_WORK)/kird_ctrl.spice

$(FLOW_RESULTS)/6_final.odb: rtl/kird_ctrl.sv flow/config.mk flow/kird_ctrl.sdc flow/kird_ctrl_pins.tcl
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results)
	@mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) \
		DESIGN_CONFIG=flow/config.mk finish > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -30 $(FLOW_WORK)/flow.log; echo "the flow failed, see $(FLOW_WORK)/flow.log"; exit 1; }

# The macro reads the routed GDS, which the flow's last stage writes with its database
$(FLOW_RESULTS)/6_final.gds: $(FLOW_RESULTS)/6_final.odb ;
build/layout/kird.gds: $(DRAWN:%=build/layout/%.gds) $(FLOW_RESULTS)/6_final.gds layout/draw.tcl

# spice/kird.spice wires the subcircuit by this port order; write_cdl wraps the line with '+'
CTRL_PORTS := .SUBCKT kird_ctrl busidle done en en_n expired gap[0] gap[1] gap[2] idle idle_raw pd run sel[0] sel[1] sel[2] sel[3] sel[4] VSS VDD
$(FLOW_WORK)/kird_ctrl.spice: $(FLOW_RESULTS)/6_final.odb flow/flow_cdl.tcl
	FLOW_RESULTS=$(FLOW_RESULTS) KIT_SPICE=$(KIT_SPICE) OUT=$@ openroad -no_init -no_splash -exit -threads 1 flow/flow_cdl.tcl > $(FLOW_WORK)/cdl.log 2>&1 \
		|| { cat $(FLOW_WORK)/cdl.log; exit 1; }
	@sed -e ':a' -e 'N;$$!ba' -e 's/\n+ / /g' $@ | grep -qxF '$(CTRL_PORTS)' \
		|| { echo "$@ does not begin with '$(CTRL_PORTS)'"; rm -f $@; exit 1; }

clean:
	rm -rf build
