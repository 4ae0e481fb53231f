# KIRD build: leaf netlists from xschem, the control logic from RTL

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kird_att kird_bias kird_pre kird_dec kird_pwr
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

# xschem needs a writable ~/.xschem, and runs started together share the undo store unless it is kept in memory
XSCHEM_HOME := $(CURDIR)/build/xschem/home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC)

.PHONY: all netlists ctrl requirements demo test clean
all: netlists ctrl

# Python packages for the measurement scripts, the model and the tests
requirements:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The CAN pattern at the typical corner, both rates and every common mode
demo: requirements all
	signoff sim signoff/kird.toml pattern --corner tt

# Unit tests, then every sign-off configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: requirements all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

netlists: $(NETLISTS)

# xschem comments out the top cell's .subckt lines; restore them so that ngspice can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+/+/' -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	@rm -f build/xschem/$*.raw.spice

# Control logic: Yosys to the kit's cells, then SPICE with each cell's port order from the kit
ctrl: build/ctrl/kird_ctrl.spice

build/ctrl/kird_ctrl.v: rtl/kird_ctrl.sv scripts/synth_ctrl.tcl
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c scripts/synth_ctrl.tcl

build/ctrl/kird_ctrl.spice: build/ctrl/kird_ctrl.v scripts/ctrl_spice.py
	python3 scripts/ctrl_spice.py build/ctrl/kird_ctrl.v $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

clean:
	rm -rf build
