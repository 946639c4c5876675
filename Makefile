# ==============================================================================
# Makefile    set-up, simulation and checks of sessiletrimram
# ==============================================================================

PYTHON    ?= python3
CONFIG    := signoff/sessiletrimram.toml
CORNER    ?= tt
PDK_ROOT  ?= /opt/pdk
MAGICRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS    := completion guard_delay replica_column
LAYOUTS   := $(BLOCKS:%=build/layout/%.gds)
CONFIGS   := $(CONFIG) $(BLOCKS:%=signoff/%.toml)
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSED   := snm cell_write short replica guard completion_alone
GENERATED := circuit/array.sp circuit/sessiletrimram.sp \
             benches/macro.sp benches/short.sp benches/first_write.sp benches/unique.sp \
             benches/disturb.sp benches/retention.sp benches/idle_states.sp benches/energy.sp

.PHONY: run check deps tools netlists generated test signoff pending bench layout rules plots \
        energy crossings

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

run: deps netlists layout
	signoff sim $(CONFIG) macro --corner $(CORNER)

check: deps generated test pending layout rules signoff

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
# ngspice with the kit's OSDI models and the signoff command come with the
# machine; they cannot be fetched from a package registry, so their absence stops the run.

deps: tools
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q numpy scipy pytest matplotlib klayout

tools:
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v magic >/dev/null || { echo "magic is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not on PATH"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "no ihp-sg13g2 under PDK_ROOT"; exit 1; }

# ------------------------------------------------------------------------------
# Generated netlists and decks
# ------------------------------------------------------------------------------

netlists:
	$(PYTHON) circuit/make_netlists.py
	$(PYTHON) benches/make_benches.py
	$(PYTHON) benches/make_energy.py

# The committed copies must be what the generators type out now.
generated: netlists
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Drawn blocks
# ------------------------------------------------------------------------------
# Each script runs in build/layout and writes its GDS there. Magic goes on
# after an error in a script, so a run that leaves no GDS fails here.

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/common.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && PDK_ROOT=$(PDK_ROOT) PYTHON_EXE=$${PYTHON_EXE:-$(PYTHON)} \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1
	@test -s $@ || { echo "$@ was not written, see build/layout/$*.log"; exit 1; }
	@grep MAGIC_DRC build/layout/$*.log

rules: $(LAYOUTS)
	@for gds in $(LAYOUTS); do echo "$$gds"; $(PYTHON) layout/own_rules.py $$gds || exit 1; done

plots: $(LAYOUTS)
	$(PYTHON) layout/plot.py build/layout/completion.gds doc/layout_completion.png
	$(PYTHON) layout/plot.py build/layout/guard_delay.gds doc/layout_guard_delay.png
	$(PYTHON) layout/plot.py build/layout/replica_column.gds doc/layout_replica_column.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "Open rows and parts (signoff/pending):"
	@cat signoff/pending

# Every configuration runs whole, and the first that fails stops the target.
signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

bench: netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# energy: the write energy of each block at tt, for doc/energy.rst.
# crossings: each block's shortest bench at the crossings of the ranges, for
# doc/crossings.rst. Each bench runs its four corners in its own folder,
# build/crossings/BENCH, whose run.log and post.log hold every figure;
# build/crossings/BENCH.txt holds what signoff printed.

comma := ,
empty :=
space := $(empty) $(empty)

energy: deps netlists layout
	signoff sim $(CONFIG) energy --corner tt

crossings: deps netlists layout
	@$(MAKE) --no-print-directory -j 3 $(CROSSED:%=crossing-%)
	@cat $(CROSSED:%=build/crossings/%.txt)

crossing-%:
	@mkdir -p build/crossings
	@signoff sim crossings/crossings.toml $* --corner $(subst $(space),$(comma),$(CROSSINGS)) -j 2 \
		--out build/crossings/$* > build/crossings/$*.txt 2>&1 \
		|| echo "$* failed at a crossing, see build/crossings/$*.txt"
