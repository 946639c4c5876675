# ==============================================================================
# Makefile    set-up, simulation and checks of sessiletrimram
# ==============================================================================

PYTHON    ?= python3
CONFIG    := signoff/sessiletrimram.toml
CORNER    ?= tt
GENERATED := circuit/array.sp circuit/sessiletrimram.sp \
             benches/macro.sp benches/short.sp benches/unique.sp benches/disturb.sp benches/retention.sp

.PHONY: run check deps tools netlists generated test signoff pending bench

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

run: deps netlists
	signoff sim $(CONFIG) macro --corner $(CORNER)

check: deps generated test pending signoff

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# ngspice with the kit's OSDI models and the signoff command come with the
# machine; they cannot be fetched from a package registry, so their absence stops the run.

deps: tools
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q numpy scipy pytest matplotlib

tools:
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT"; exit 1; }

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) circuit/make_netlists.py
	$(PYTHON) benches/make_benches.py

# The committed copies must be what the generators type out now.
generated: netlists
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open rows and parts (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
