# =============================================================================
# Makefile                 Build, sign-off and test targets
# =============================================================================

PYTHON  ?= python3
BUILD   ?= build
CONFIGS := primitives vga comparator
CELLS    = $(shell $(PYTHON) -m cistern_cells.cli list)
EXAMPLE := doc/example

.PHONY: all install build views example guard signoff bode test clean

all: install build example guard signoff bode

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

signoff:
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

bode:
	$(PYTHON) -m cistern_cells.bode --out $(BUILD)/vga_bode.png \
	  tt=$(BODE_LOGS)/tt/run.log slow_cold=$(BODE_LOGS)/slow_cold/run.log

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
