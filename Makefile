# =============================================================================
# Makefile                 Build, sign-off and test targets
# =============================================================================

PYTHON  ?= python3
BUILD   ?= build
CONFIGS := primitives vga comparator
CELLS    = $(shell $(PYTHON) -m cistern_cells.cli list)
EXAMPLE := doc/example
DESIGN  := cistern_cells benches signoff ranges

.PHONY: all install build views example guard signoff bode waves noise-table swing-twin \
        opamp-cm pair-choice primitive-sims ranges draw floorplan gmin-study crossings datasheet \
        test clean

all: install build example guard signoff bode waves noise-table

install:
	$(PYTHON) -m pip install --quiet '.[test,plot]'

# -----------------------------------------------------------------------------
# Views
# -----------------------------------------------------------------------------

build:
	$(PYTHON) -m cistern_cells.cli build --out $(BUILD) $(CELLS)
	$(PYTHON) -m cistern_cells.cli bench --out $(BUILD)/benches

views: build
	cp $(BUILD)/xschem/*.sch $(BUILD)/xschem/*.sym xschem/
	cp $(BUILD)/benches/*.sp benches/

# -----------------------------------------------------------------------------
# The README's example of a designer's own cells
# -----------------------------------------------------------------------------

# my_cells.toml reads the views from build/example
example:
	$(PYTHON) -m cistern_cells.cli build --from $(EXAMPLE)/my_cells.py --out build/example
	signoff run $(EXAMPLE)/my_cells.toml

# -----------------------------------------------------------------------------
# Guard rings of every cell drawn with closed rings
# -----------------------------------------------------------------------------

guard:
	status=0; \
	for cell in $$($(PYTHON) -m cistern_cells.cli list --guarded); do \
	  $(PYTHON) -m cistern_cells.cli check-guard $(BUILD)/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

# -----------------------------------------------------------------------------
# Sign-off, every configuration whole
# -----------------------------------------------------------------------------

# signoff.commit names the tree that ran, for make datasheet; a tree with
# changes to the design is written as not-committed
signoff:
	mkdir -p $(BUILD)
	if git rev-parse --git-dir > /dev/null 2>&1 && \
	   [ -z "$$(git status --porcelain -- $(DESIGN))" ]; then \
	  git rev-parse --short=7 HEAD; \
	else \
	  echo not-committed; \
	fi > $(BUILD)/signoff.commit
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# -----------------------------------------------------------------------------
# The datasheet's Bode plot, from the ac bench's logs of the last sign-off
# -----------------------------------------------------------------------------

BODE_LOGS = $(BUILD)/signoff/vga/spec/ac

# each picture names the sign-off run it was drawn from
RUN_NOTE = signoff run signoff/vga.toml at commit $(shell cat $(BUILD)/signoff.commit)

bode:
	$(PYTHON) -m cistern_cells.bode --note "$(RUN_NOTE)" --out $(BUILD)/vga_bode.png \
	  tt=$(BODE_LOGS)/tt/run.log slow_cold=$(BODE_LOGS)/slow_cold/run.log

# -----------------------------------------------------------------------------
# The datasheet's start-up and swing plots, from the last sign-off's logs
# -----------------------------------------------------------------------------

WAVE_LOGS = $(BUILD)/signoff/vga/spec

waves:
	$(PYTHON) -m cistern_cells.waves startup --note "$(RUN_NOTE)" --out $(BUILD)/vga_startup.png \
	  tt=$(WAVE_LOGS)/tran/tt/run.log fast_hot=$(WAVE_LOGS)/tran/fast_hot/run.log
	$(PYTHON) -m cistern_cells.waves swing --note "$(RUN_NOTE)" --out $(BUILD)/vga_swing.png \
	  $(foreach corner,tt slow_cold slow_hot fast_hot,$(corner)=$(WAVE_LOGS)/swing/$(corner)/run.log)

# -----------------------------------------------------------------------------
# The datasheet's noise table, from the noise bench's logs of the last sign-off,
# and the input pair's channel noise from its gm at tt against the bench's
# -----------------------------------------------------------------------------

NOISE_LOGS = $(BUILD)/signoff/vga/spec/noise

noise-table:
	$(PYTHON) -m cistern_cells.noise table \
	  $(foreach corner,tt slow_cold slow_hot fast_hot,$(corner)=$(NOISE_LOGS)/$(corner)/command.log) \
	  > $(BUILD)/vga_noise.md
	cat $(BUILD)/vga_noise.md
	$(PYTHON) -m cistern_cells.noise pair $(NOISE_LOGS)/tt

# -----------------------------------------------------------------------------
# The swing bench's twin method with no signal in either run, from the
# merged netlists of the last sign-off; mean_shift_mv must read under 1 mV
# -----------------------------------------------------------------------------

SWING_RUNS = $(BUILD)/signoff/vga/spec/swing
SWING_TWIN = $(BUILD)/swing_twin

swing-twin:
	rm -rf $(SWING_TWIN)
	for corner in tt slow_cold slow_hot fast_hot; do \
	  mkdir -p $(SWING_TWIN)/$$corner; \
	  cp $(SWING_RUNS)/$$corner/merged.spice $(SWING_TWIN)/$$corner/; \
	  sed 's/^\.param amp = 70m$$/.param amp = 0/' $(SWING_RUNS)/$$corner/run.sp \
	    > $(SWING_TWIN)/$$corner/run.sp; \
	  grep -q '^\.param amp = 0$$' $(SWING_TWIN)/$$corner/run.sp || exit 1; \
	done
	for corner in tt slow_cold slow_hot fast_hot; do \
	  (cd $(SWING_TWIN)/$$corner && ngspice -b run.sp > run.log 2>&1) & \
	done; \
	wait
	for corner in tt slow_cold slow_hot fast_hot; do \
	  grep -H '^mean_shift_mv' $(SWING_TWIN)/$$corner/run.log || exit 1; \
	done

# -----------------------------------------------------------------------------
# The op-amp's input common-mode range, its bench with vp from 0.40 to 0.60
# of vdd, on the extracted netlists of the last sign-off
# -----------------------------------------------------------------------------

# signoff sim exits 1 on opamp_gb's miss at 0.60 vdd, the edge the sweep is
# for; make datasheet refuses any of its logs that lacks a figure
opamp-cm:
	-signoff sim signoff/vga.toml opamp --at vp_frac=0.4,0.45,0.5,0.55,0.6

# the input pair's type was chosen on this bench, which no row reads
pair-choice:
	signoff sim signoff/vga.toml pair_choice

# -----------------------------------------------------------------------------
# The primitives' runs that no row reads: mismatch samples, the schematics,
# the nominal capacitor ratios and the pseudo-resistor
# -----------------------------------------------------------------------------

PRIMITIVE_SIMS = $(BUILD)/primitive_sims

# a run's folder is moved to a name of its own, since a bench's next run
# empties it; the mirror's samples miss mirror_ratio, so each sim's status
# is left to make datasheet, which refuses a log that lacks a figure
define primitive_sim
signoff sim signoff/primitives.toml $(2) $(3) > $(PRIMITIVE_SIMS)/$(1).out 2>&1; \
  mv $(BUILD)/signoff/primitives.sim.$(2) $(PRIMITIVE_SIMS)/$(1)
endef

primitive-sims:
	rm -rf $(PRIMITIVE_SIMS) $(BUILD)/signoff/primitives.sim.*
	mkdir -p $(PRIMITIVE_SIMS)
	($(call primitive_sim,mirror_samples,mirror,--corner tt --samples 30); \
	 $(call primitive_sim,mirror_schematic,mirror,--corner tt --schematic)) & \
	($(call primitive_sim,string_samples,string,--corner tt --samples 30); \
	 $(call primitive_sim,string_schematic,string,--corner tt --schematic)) & \
	($(call primitive_sim,capacitor_nominal,capacitor,--corner tt --samples 0); \
	 $(call primitive_sim,capacitor_schematic,capacitor,--corner tt --schematic --samples 0)) & \
	($(call primitive_sim,pair_samples,pair,--corner tt --samples 30); \
	 $(call primitive_sim,pair_nominal,pair,--corner tt --samples 0)) & \
	$(call primitive_sim,switch_schematic,switch,--corner tt --schematic) & \
	$(call primitive_sim,pseudo,pseudo,) & \
	wait

# -----------------------------------------------------------------------------
# Cells at the ends of the generators' ranges, too large or too slow for CI:
# layout checks only, and the capacitor arrays' nominal ratios
# -----------------------------------------------------------------------------

RANGES := caps largest vga_mixes

ranges:
	for range in $(RANGES); do \
	  rm -rf $(BUILD)/ranges/$$range; \
	  $(PYTHON) -m cistern_cells.cli build --from ranges/$$range.py \
	    --out $(BUILD)/ranges/$$range || exit 1; \
	  $(PYTHON) -m cistern_cells.cli bench --from ranges/$$range.py \
	    --out $(BUILD)/ranges/$$range/benches || exit 1; \
	done
	for range in $(RANGES); do \
	  signoff run ranges/$$range.toml --only drc,lvs,pex > $(BUILD)/ranges/$$range.out 2>&1 & \
	done; \
	wait; \
	tail -n 1 $(BUILD)/ranges/*.out
	-signoff sim ranges/caps.toml capacitor --corner tt --samples 0

# -----------------------------------------------------------------------------
# A generator review's random draw, judged on layout only:
# make draw SEED=N COUNT=K KINDS="mirror pair ..."
# -----------------------------------------------------------------------------

DRAW = $(BUILD)/draw/$(SEED)

draw:
	@if [ -z "$(SEED)" ] || [ -z "$(COUNT)" ] || [ -z "$(KINDS)" ]; then \
	  echo "make draw needs SEED, COUNT and KINDS" >&2; exit 2; \
	fi
	rm -rf $(DRAW)
	$(PYTHON) -m cistern_cells.draw --seed $(SEED) --count $(COUNT) --out $(DRAW) $(KINDS)
	$(PYTHON) -m cistern_cells.cli build --from $(DRAW)/cells.py --out $(DRAW)
	signoff run $(DRAW)/draw.toml --only drc,lvs,pex

# -----------------------------------------------------------------------------
# The datasheets' tables and pictures, from the last sign-off of a committed
# tree; run after make all, then commit doc/
# -----------------------------------------------------------------------------

floorplan:
	$(PYTHON) -m cistern_cells.floorplan --note "$(RUN_NOTE)" --out $(BUILD)/vga_floorplan.png \
	  $(BUILD)/gds/vga.gds

# the decks' DC rows and f_L' a decade lower in gmin than the sign-off's
gmin-study:
	$(PYTHON) -m cistern_cells.gmin $(BUILD) 1e-15 doc/records/vga_gmin.csv

datasheet: swing-twin opamp-cm pair-choice primitive-sims ranges bode waves floorplan gmin-study
	$(PYTHON) -m cistern_cells.datasheet $(BUILD) doc/vga.md doc/vga_opamp.md doc/primitives.md
	cp $(BUILD)/vga_bode.png $(BUILD)/vga_startup.png $(BUILD)/vga_swing.png \
	  $(BUILD)/vga_floorplan.png doc/

# -----------------------------------------------------------------------------
# Each block's shortest benches at the crossings of the specification's
# ranges, outside CI; run after make build on a committed tree, then commit
# doc/crossings.md and its record
# -----------------------------------------------------------------------------

CORES ?= $(shell nproc)

crossings:
	$(PYTHON) -m cistern_cells.crossings run $(BUILD) doc/records/crossings.csv $(CORES)
	$(PYTHON) -m cistern_cells.crossings table doc/records/crossings.csv doc/crossings.md

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
