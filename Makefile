# =============================================================================
# Makefile                 Build, sign-off and test targets
# =============================================================================

PYTHON  ?= python3
BUILD   ?= build
CONFIGS := primitives vga comparator
CELLS    = $(shell $(PYTHON) -m cistern_cells.cli list)
EXAMPLE := doc/example

.PHONY: all install build views example guard signoff test clean

all: install build example guard signoff

install:
	$(PYTHON) -m pip install --quiet '.[test]'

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
# Tests
# -----------------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(BUILD)
