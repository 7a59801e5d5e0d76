# =============================================================================
# Makefile             Caepix tables, sizes, benches and checks
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/caepix.toml
CORNER  ?= tt

export PDK_ROOT ?= /opt/pdk

.PHONY: all tables sizes study layout test pixel bench check pending clean

all: tables sizes

# -----------------------------------------------------------------------------
# Device tables and sizes
# -----------------------------------------------------------------------------

tables: build/tables/tt/nfet_01v8_L1.csv

build/tables/tt/nfet_01v8_L1.csv: sizing/sweep.py
	$(PYTHON) sizing/sweep.py --out build/tables

sizes: tables
	$(PYTHON) sizing/size.py

study:
	$(PYTHON) sizing/return_study.py build/return_study

# -----------------------------------------------------------------------------
# Layout of the core
# -----------------------------------------------------------------------------

layout:
	$(PYTHON) layout/csa_core.py --out build/gds

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: tables
	$(PYTHON) -m unittest discover -s tests -t . -v

pixel:
	signoff sim $(CONFIG) pixel --corner $(CORNER)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test
	signoff run $(CONFIG)

clean:
	rm -rf build
