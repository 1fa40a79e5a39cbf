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
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RULES_GDS      ?= build/layout/gilbert_core.gds
RULES_TOP      ?=
RULES_CURRENTS ?= layout/gilbert_core_currents.txt
RULES_NETLIST  ?= build/extracted/gilbert_core_merged.spice

.PHONY: all build netlists rtl layout extracted flow pytest rules currents test crossings im3-blocks \
        im3-levels cp-sweep im3-corners model linearity selftest-mismatch budget plots clean

all: build
	signoff sim $(CONFIG) conversion --corner tt

build: netlists rtl layout extracted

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
# Sequencer through OpenROAD
# ----------------------------------------------------------------------------
# The sign-off run calls the same script as its flow bench.
flow:
	flow/run.sh build/flow

# ----------------------------------------------------------------------------
# Layouts of the drawn leaves
# ----------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUTS    := gilbert_core input_network

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic leaves EXTBlock off its rppd bodies, so extblock.py adds it.
build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py layout/render.py
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/$*.tcl $(CURDIR)/$@ >$*.log 2>&1 \
	  || { cat $*.log; exit 1; }
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@
	klayout -zz -r layout/render.py -rd gds=$@ -rd png=doc/images/$*_layout.png

# Magic's extraction, with the parallel fingers merged for simulation
extracted: build/extracted/gilbert_core_merged.spice

build/extracted/gilbert_core_merged.spice: build/layout/gilbert_core.gds build/xschem/gilbert_core.spice \
  layout/extract.toml layout/merge_fingers.py
	signoff extract layout/extract.toml gilbert_core
	python3 layout/merge_fingers.py build/extracted/gilbert_core.spice $@

# ----------------------------------------------------------------------------
# Own check of LU.b, wide-metal spacing, and the current and resistance of
# the core's paths
# ----------------------------------------------------------------------------
# The current table must come from the netlist that signoff simulates for the
# drawn core, which is its merged extraction.
RULES_CORE    = python3 layout/check_rules.py $(if $(RULES_TOP),--top $(RULES_TOP)) \
                $(if $(RULES_CURRENTS),--currents $(RULES_CURRENTS) --netlist $(RULES_NETLIST)) $(RULES_GDS)
RULES_NETWORK = python3 layout/check_rules.py build/layout/input_network.gds

rules: layout extracted
	$(RULES_CORE)
	$(RULES_NETWORK)

# ----------------------------------------------------------------------------
# Current table of the core's paths, outside CI
# ----------------------------------------------------------------------------
# Mean currents at ff_hot from a driven transient of the whole macro with the
# core from its extraction
CURRENTS_RUN := build/signoff/records/currents

currents: build
	signoff sim benches/currents.toml currents --corner ff_hot --out $(CURRENTS_RUN)
	python3 benches/currents.py --table $(CURRENTS_RUN)/spec/currents/ff_hot/command.log \
	  $(RULES_CURRENTS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
PYTEST = python3 -m pytest -q tests

pytest:
	$(PYTEST)

# The configurations run side by side with the tests, each into its own log,
# and the logs are printed whole at the end, so that each verdict stays the
# last line of its run.
SIGNOFF_LOGS := build/ci

test: build
	@mkdir -p $(SIGNOFF_LOGS)
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  signoff run $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	$(PYTEST) || status=1; \
	$(RULES_CORE) || status=1; \
	$(RULES_NETWORK) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status

# ----------------------------------------------------------------------------
# Crossings of supply and temperature, outside CI
# ----------------------------------------------------------------------------
# Each block's shortest bench runs once at each crossing, on two cores.
CROSSINGS        := benches/crossings.toml
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_hot_low,ff_cold_wcs
CROSSING_RECORD  := doc/records/crossings.txt

# The hot low-supply crossings also run the detector chain with their own IF
# amplitude (conversion if_mv at that crossing, rounded down), for the
# self-test margin there.
IF_FF_HOT_LOW := 0.0198
IF_SS_HOT_LOW := 0.0196

crossings: build
	benches/record.sh crossings $(CROSSING_RECORD) $(CROSSINGS) \
	  "startup --corner $(CROSSING_CORNERS) -j 2" \
	  "detector_chain --at thr_shift=0 --samples 0 --corner $(CROSSING_CORNERS) -j 2" \
	  "detector_chain --at thr_shift=0 --at if_peak=$(IF_FF_HOT_LOW) --samples 0 --corner ff_hot_low" \
	  "detector_chain --at thr_shift=0 --at if_peak=$(IF_SS_HOT_LOW) --samples 0 --corner ss_hot_low" \
	  "conversion --corner $(CROSSING_CORNERS) -j 2"

# ----------------------------------------------------------------------------
# Single-block two-tone runs, outside CI
# ----------------------------------------------------------------------------
# The transconductor with the quad frozen as a cascode, and the quad fed with
# linear currents at the full and at half the core's DC current.
BLOCKS_RECORD := doc/records/im3_blocks.txt

im3-blocks: build
	benches/record.sh im3-blocks $(BLOCKS_RECORD) benches/blocks.toml \
	  "gm_stage --corner tt,ss_cold -j 2" \
	  "quad --corner tt --at idc=0.0026,0.0013 -j 2"

# ----------------------------------------------------------------------------
# Two-tone sweeps, outside CI
# ----------------------------------------------------------------------------
# Each sweep keeps its printout in build/records, so its record can be written
# again from that log without running the sweep a second time. The corners
# run on the drawn core; the level and Cp sweeps were recorded on the
# schematic, before the core was drawn. The sweeps run the specification's
# tones (5.200 and 5.201 GHz, 1 us window), where CI runs tones 20 MHz apart.
IM3_LEVELS  := -35,-30,-25,-20,-15
IM3_CP_PF   := 0,0.15,0.5,1.0,1.5
IM3_CORNERS := tt,ss_cold,ff_hot
SWEEPS      := python3 benches/measure/sweeps.py

define sweep
	@mkdir -p doc/images
	benches/record.sh $(1) build/records/$(2).log $(CONFIG) "im3 $(3) --at tones=spec -j 2"
	$(SWEEPS) $(4) build/records/$(2).log doc/records/$(2).txt --expect=$(5)
endef

im3-levels: build
	$(call sweep,im3-levels,im3_levels,--corner tt --at prf=$(IM3_LEVELS),levels,$(IM3_LEVELS))

cp-sweep: build
	$(call sweep,cp-sweep,cp_sweep,--corner tt --at cp_pf=$(IM3_CP_PF),cp,$(IM3_CP_PF))
	python3 benches/measure/plot_sweep.py doc/records/cp_sweep.txt doc/images/im3_cp.png

im3-corners: build
	$(call sweep,im3-corners,im3_corners,--corner $(IM3_CORNERS),corners,$(IM3_CORNERS))

# ----------------------------------------------------------------------------
# Model fit at the three corners, outside CI
# ----------------------------------------------------------------------------
# One corner at a time, because each run of the bench holds four ngspice.
# signoff's summary line shortens the printout, so every figure of each
# corner is added to the record from the bench's own log.
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_RECORD  := doc/records/model_corners.txt
MODEL_RUNS    := build/signoff/records/model_corners/model/spec/model

model: build
	benches/record.sh model $(MODEL_RECORD) $(CONFIG) \
	  "model --corner $(MODEL_CORNERS) -j 1"
	for corner in $$(echo $(MODEL_CORNERS) | tr , ' '); do \
	  echo; echo "## Every figure at $$corner"; \
	  grep ' = ' $(MODEL_RUNS)/$$corner/command.log || exit 1; \
	done >> $(MODEL_RECORD)

# ----------------------------------------------------------------------------
# Model IIP3 beside the transistors', outside CI
# ----------------------------------------------------------------------------
# Reads the two records above, so run make im3-corners and make model first.
# A difference over 1 dB is kept in the record with its written cause.
LINEARITY_RECORD := doc/records/linearity.txt

linearity:
	python3 benches/measure/linearity.py doc/records/im3_corners.txt $(MODEL_RECORD) $(LINEARITY_RECORD) \
	  --cause benches/linearity_cause.txt

# ----------------------------------------------------------------------------
# Whole self-test under mismatch, outside CI
# ----------------------------------------------------------------------------
# 16 fixed-seed samples at tt, with RF and without, eight runs at a time
# unless SELFTEST_JOBS says otherwise.
SELFTEST_RECORD := doc/records/selftest_mismatch.txt
SELFTEST_JOBS   ?= 8

selftest-mismatch: build
	benches/record.sh selftest-mismatch $(SELFTEST_RECORD) $(CONFIG) \
	  "selftest --corner tt --at rf_on=1,0 --samples 16 -j $(SELFTEST_JOBS)"

# ----------------------------------------------------------------------------
# Runs behind the gain budget, outside CI
# ----------------------------------------------------------------------------
# All at tt. budget_op reads device parameters by instance name, which the
# extraction renumbers, so it runs on the schematic alone. budget.toml
# includes the sign-off configuration, so its conversion bench is the same.
BUDGET_RECORD := doc/records/gain_budget.txt

budget: build
	benches/record.sh budget $(BUDGET_RECORD) benches/budget.toml \
	  "budget_op --corner tt --schematic" \
	  "budget_ac --corner tt --schematic" \
	  "budget_ac --corner tt" \
	  "conversion --corner tt --schematic" \
	  "conversion --corner tt"

# ----------------------------------------------------------------------------
# Datasheet plots, outside CI
# ----------------------------------------------------------------------------
# Read from the last whole sign-off run (make test) and the committed
# records. The two-tone spectrum comes from the run folders of make
# im3-corners, because CI runs its two-tone at other tones. They need
# matplotlib, cairosvg and Pillow.
PLOT_RUN ?= build/signoff/downmixer

plots:
	python3 benches/measure/datasheet_plots.py --run $(PLOT_RUN)

clean:
	rm -rf build
