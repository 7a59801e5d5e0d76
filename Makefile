# =============================================================================
# Makefile             Caepix tables, sizes, benches and checks
# =============================================================================

PYTHON  ?= python3
CONFIG  := signoff/caepix.toml
CORNER  ?= tt
CROSSINGS := ss_cold_typical_passives,ff_hot_low_supply,ss_low_passives,ff_high_passives
CROSSING_BENCHES := csa_loop shaper_loop tail discriminator trim_dac
RUN     ?= build/signoff/caepix/spec
LABEL   ?=

export PDK_ROOT ?= /opt/pdk

.PHONY: all tables sizes study layout test pixel bench crossings check pending plots clean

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

crossings: layout
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) > build/crossings/$$bench.log 2>&1 || status=1; \
		cat build/crossings/$$bench.log; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

check: test layout
	status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Datasheet plots and results table
# -----------------------------------------------------------------------------

# LABEL names the run on every plot and in the table, so it has no default.
plots:
	$(PYTHON) doc/plots.py $(RUN) --label "$(LABEL)" --out doc

clean:
	rm -rf build
