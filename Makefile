SIZES ?= design/sizes.toml
BUILD ?= build
VENV  := build/venv
# Run the package from the source tree, so that a patched copy of the tree runs its own code
PY    := PYTHONPATH=. $(VENV)/bin/python
LEESA := $(PY) -m leesa
WIDE  := tests/cases/sizes_wide.toml

.PHONY: all install views commit-views headroom crossings frontend bias latch decision gmid gmid-check signoff signoff-wide pytest pending test clean

# Views, their committed copies and sign-off
all: install views commit-views signoff

# Pinned dependencies in build/venv, and the package installed editable
DEPS = python3 -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))"
PIP = $(VENV)/bin/pip install --quiet --disable-pip-version-check
install: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PIP) $$($(DEPS))
	$(PIP) --no-deps -e .
	touch $@

# Netlists and layouts from the sizes file
views: install
	$(LEESA) views --sizes $(SIZES) --build $(BUILD)

# Copy the built netlists into cells/
commit-views: views
	cp $(BUILD)/cells/*.spice cells/

# Supply headroom of the read stack at every corner
headroom: install
	$(LEESA) headroom --sizes $(SIZES) --work $(BUILD)/headroom

# Headroom and front end at the crossings outside the seven corners, run outside CI
crossings: install
	$(LEESA) headroom --sizes $(SIZES) --table design/crossings.toml --work $(BUILD)/crossings/headroom
	$(LEESA) frontend --sizes $(SIZES) --table design/crossings.toml --forms folded --work $(BUILD)/crossings/frontend
	$(LEESA) bias --sizes $(SIZES) --table design/crossings.toml --hold --work $(BUILD)/crossings/bias
	$(LEESA) latch --sizes $(SIZES) --table design/crossings.toml --work $(BUILD)/crossings/latch

# Front-end study with the Monte Carlo offset, run outside CI
frontend: install
	$(LEESA) frontend --sizes $(SIZES) --offset --work $(BUILD)/frontend
	$(LEESA) frontend --tables $(BUILD)/frontend/results.json

# Bias cell: start-up, equalization current and Monte Carlo at tt, run outside CI
bias: install
	$(LEESA) bias --sizes $(SIZES) --mc 30 --hold --work $(BUILD)/bias

# RS latch, detector and timing cell at every corner, run outside CI
latch: install
	$(LEESA) latch --sizes $(SIZES) --work $(BUILD)/latch

# First decision at tt, a sanity run at schematic level
decision: install
	$(LEESA) decision --sizes $(SIZES) --work $(BUILD)/decision

# gm/ID tables and Pelgrom coefficients of both devices
gmid: install
	$(LEESA) gmid --out build/gmid --work build/gmid/runs

# Cross-checks of the gm/ID tables against fresh ngspice runs
gmid-check: gmid
	$(PY) -m pytest -q -s -m xcheck

# Sign-off of the cells
signoff: views
	signoff run signoff/leesa.toml

# Wide sizing, every width doubled, through drc and lvs
signoff-wide: install
	$(MAKE) views SIZES=$(WIDE) BUILD=build/wide
	signoff run signoff/leesa.toml -D variant=wide -D gds=build/wide/gds -D cells=build/wide/cells --only drc,lvs

# Tests without the gm/ID cross-checks
pytest: install
	$(PY) -m pytest -q -m "not xcheck"

# What is not met or not built yet
pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# What CI runs
test: install pytest views headroom decision gmid gmid-check signoff signoff-wide pending

# Remove the build folder
clean:
	rm -rf build
