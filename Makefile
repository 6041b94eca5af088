# ==============================================================================
# Makefile        wenrix flow: tables, sizing, views, sign-off and tests
# ==============================================================================

PYTHON   ?= python3
SPEC     := specs/tia.toml
SIZING   := views/tia/sizing.json
RESIZED  := build/views/sizing.json
BGR_SPEC := specs/bgr.toml
BGR      := views/bgr/sizing.json
BGR_RE   := build/views/bgr/sizing.json
GDS      := build/gds/tia.gds
LUT      := build/lut
LUT_DONE := $(LUT)/done.stamp
REBUILT  := build/views/tia.spice

# One stamp for each Python environment, so a new venv installs on first use.
ENV_ID   := $(shell $(PYTHON) -c "import hashlib, sys; print(hashlib.sha1(sys.prefix.encode()).hexdigest()[:12])")
INSTALL  := build/install/$(ENV_ID).stamp

.PHONY: lock install lut bound size resize schematic layout layout-check signoff check mutants clean

# ------------------------------------------------------------------------------
# Python packages
# ------------------------------------------------------------------------------

install: $(INSTALL)

$(INSTALL): pyproject.toml
	@start=$$(date +%s); \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]' && \
	mkdir -p $(dir $@) && touch $@ && \
	echo "step install: $$(( $$(date +%s) - start )) s"

# ------------------------------------------------------------------------------
# Locked specification
# ------------------------------------------------------------------------------

lock:
	rsync -rl --exclude pending ../shared/lock/ .

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

# lut always sweeps again; the stamp lets the sizing build missing tables once.
lut: $(INSTALL)
	$(PYTHON) -m wenrix.cli lut --corner tt,ss,ff --out $(LUT) && touch $(LUT_DONE)

$(LUT_DONE): wenrix/lut.py wenrix/kits.py | $(INSTALL)
	$(PYTHON) -m wenrix.cli lut --corner tt,ss,ff --out $(LUT) && touch $@

# transimpedance limit and optimum R_F for the locked photodiode
bound: $(INSTALL)
	$(PYTHON) -m wenrix.cli bound --cin 104f --bw 1.2G --tables $(LUT)

# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# size writes the committed sizes; resize writes them again into build/ for
# the rebuilt check. The bandgap's schematic and IREF stand-in are written
# beside its sizing.json.
size: $(INSTALL) $(LUT_DONE)
	$(PYTHON) -m wenrix.cli size tia --spec $(SPEC) --out $(SIZING)
	$(PYTHON) -m wenrix.cli size bandgap --spec $(BGR_SPEC) --out $(BGR)

resize: $(INSTALL) $(LUT_DONE)
	$(PYTHON) -m wenrix.cli size tia --spec $(SPEC) --out $(RESIZED)
	$(PYTHON) -m wenrix.cli size bandgap --spec $(BGR_SPEC) --out $(BGR_RE)

# ------------------------------------------------------------------------------
# Views from sizing.json
# ------------------------------------------------------------------------------

# The committed schematics (tia, tia_core, tia_rail) are rendered again into
# build/views/ for the rebuilt check.
schematic: $(REBUILT)

$(REBUILT): $(SIZING) wenrix/netlist.py $(wildcard wenrix/templates/tia*.spice.j2) | $(INSTALL)
	$(PYTHON) -m wenrix.netlist $(SIZING) $(dir $@)

layout: $(GDS)

$(GDS): $(SIZING) $(wildcard wenrix/layout/*.py) | $(INSTALL)
	$(PYTHON) -m wenrix.cli layout tia --sizing $(SIZING) --out $@

# ------------------------------------------------------------------------------
# Sign-off and tests
# ------------------------------------------------------------------------------

# The project's guard-ring, common-centroid and resistor-head checks of the
# drawn tia. Each runs even when another fails, so each prints its figures.
layout-check: $(GDS) | $(INSTALL)
	@status=0; \
	$(PYTHON) -m wenrix.checks.rings $(GDS) || status=1; \
	$(PYTHON) -m wenrix.checks.centroid $(GDS) || status=1; \
	$(PYTHON) -m wenrix.checks.heads $(GDS) || status=1; \
	exit $$status

signoff: $(INSTALL) resize layout schematic
	$(PYTHON) -m wenrix.cli signoff tia
	$(PYTHON) -m wenrix.cli signoff bgr

# Every step runs even after one fails, so CI prints the pending list and the
# tests either way; the target fails if any step failed. A pytest run that
# collects no test fails too.
check: $(INSTALL)
	@failed=""; \
	for step in lut bound size layout layout_check signoff signoff_bgr pytest; do \
	    start=$$(date +%s); \
	    case $$step in \
	        lut)     $(MAKE) --no-print-directory lut ;; \
	        bound)   $(MAKE) --no-print-directory bound ;; \
	        size)    $(MAKE) --no-print-directory resize ;; \
	        layout)  $(MAKE) --no-print-directory layout schematic ;; \
	        layout_check) $(MAKE) --no-print-directory layout-check ;; \
	        signoff) signoff run signoff/tia.toml ;; \
	        signoff_bgr) signoff run signoff/bgr.toml ;; \
	        pytest)  $(PYTHON) -m pytest -q tests ;; \
	    esac || failed="$$failed $$step"; \
	    echo "step $$step: $$(( $$(date +%s) - start )) s"; \
	    if [ $$step = signoff_bgr ]; then echo "signoff/pending:"; grep -v '^\s*$$' signoff/pending; fi; \
	done; \
	if [ -n "$$failed" ]; then echo "failed:$$failed"; exit 1; fi

# Each planted bug of tests/mutants applied to a copy of the checkout, with the
# test that it names run there; every one must fail. Outside check, since it
# runs those tests once with and once without each bug.
mutants: $(INSTALL) $(LUT_DONE)
	$(PYTHON) tests/mutants/run.py --jobs 2

clean:
	rm -rf build
