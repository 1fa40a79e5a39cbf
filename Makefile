# ============================================================================
# Makefile   build, receive simulation and sign-off of the mixer macro
# ============================================================================

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK   := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG   := signoff/downmixer.toml

.PHONY: all build netlists rtl layout pytest test clean

all: build
	signoff sim $(CONFIG) conversion --corner tt

build: netlists rtl layout

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# Give every run its own undo store and a HOME with .xschem, because parallel
# xschem runs otherwise exit 1 without a netlist.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer for co-simulation
# ----------------------------------------------------------------------------
rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -DCOSIM -s sequencer_cosim -o $@ $<

# ----------------------------------------------------------------------------
# Layout of the Gilbert core
# ----------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_PNG := doc/images/gilbert_core_layout.png

layout: build/layout/gilbert_core.gds

# Magic leaves EXTBlock off its rppd bodies, so extblock.py adds it.
build/layout/gilbert_core.gds: layout/gilbert_core.tcl layout/extblock.py layout/render.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/gilbert_core.tcl $(CURDIR)/$@ >gilbert_core.log 2>&1 \
	  || { cat gilbert_core.log; exit 1; }
	@test -s $@ || { cat $(@D)/gilbert_core.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
	klayout -zz -r layout/render.py -rd gds=$@ -rd png=$(LAYOUT_PNG)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
pytest:
	python3 -m pytest -q tests

test: build pytest
	signoff run $(CONFIG)

clean:
	rm -rf build
