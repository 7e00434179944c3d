# LEESA: the flow's table of contents.
#   make        install, generate the views, copy them into cells/, sign off
#   make test   what CI runs: install, pytest, views, headroom, the first decision, the gm/ID
#               tables and their cross-checks, sign-off, the wide sizing, the pending list

SIZES ?= design/sizes.toml
BUILD ?= build
VENV  := build/venv
PY    := PYTHONPATH=. $(VENV)/bin/python
LEESA := $(PY) -m leesa
WIDE  := tests/cases/sizes_wide.toml

.PHONY: all install views commit-views headroom crossings frontend decision gmid gmid-check signoff signoff-wide pytest pending test clean

all: install views commit-views signoff

# The pinned dependencies of pyproject.toml in a venv under build/, and the package as an
# editable install, which gives build/venv/bin/leesa. The flow's targets still run the package
# from the source tree (PYTHONPATH=.), so a patched copy of the tree runs its own code.
DEPS = python3 -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; \
	print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))"
PIP = $(VENV)/bin/pip install --quiet --disable-pip-version-check
install: $(VENV)/.installed
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PIP) $$($(DEPS))
	$(PIP) --no-deps -e .
	touch $@

# Netlists (BUILD/cells) and layouts (BUILD/gds) from the sizes file.
views: install
	$(LEESA) views --sizes $(SIZES) --build $(BUILD)

# The committed netlists: copies of the built ones (signoff's [[rebuilt]] holds them equal).
commit-views: views
	cp $(BUILD)/cells/*.spice cells/

# Supply headroom of the read stack at every corner (design review, finding "headroom").
headroom: install
	$(LEESA) headroom --sizes $(SIZES) --work $(BUILD)/headroom

# The headroom check and the front end's benches at the crossings that the seven corners leave
# out; run outside CI.
crossings: install
	$(LEESA) headroom --sizes $(SIZES) --table design/crossings.toml --work $(BUILD)/crossings/headroom
	$(LEESA) frontend --sizes $(SIZES) --table design/crossings.toml --forms folded --work $(BUILD)/crossings/frontend

# The front-end study: three forms at every corner, with the Monte Carlo offset; run outside CI.
frontend: install
	$(LEESA) frontend --sizes $(SIZES) --offset --work $(BUILD)/frontend
	$(LEESA) frontend --tables $(BUILD)/frontend/results.json

# The first decision of leesa_colsel and leesa_csa at tt, schematic level: a sanity run, not a row.
decision: install
	$(LEESA) decision --sizes $(SIZES) --work $(BUILD)/decision

# gm/ID tables of both devices at every corner (build/gmid), with the Pelgrom coefficients.
gmid: install
	$(LEESA) gmid --out build/gmid --work build/gmid/runs

# The tables' cross-checks against fresh ngspice runs; each prints both numbers.
gmid-check: gmid
	$(PY) -m pytest -q -s -m xcheck

signoff: views
	signoff run signoff/leesa.toml

# The wide sizing (every width doubled) through drc and lvs: the generators follow the sizes.
signoff-wide: install
	$(MAKE) views SIZES=$(WIDE) BUILD=build/wide
	signoff run signoff/leesa.toml -D variant=wide -D gds=build/wide/gds -D cells=build/wide/cells --only drc,lvs

pytest: install
	$(PY) -m pytest -q -m "not xcheck"

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: install pytest views headroom decision gmid gmid-check signoff signoff-wide pending

clean:
	rm -rf build
