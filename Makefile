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
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives fs_cold ff_cold_high
CROSSED   := snm cell_write short replica guard completion_alone
GENERATED := circuit/array.sp circuit/sessiletrimram.sp \
             benches/macro.sp benches/short.sp benches/retention.sp benches/held_high.sp \
             benches/energy.sp

.PHONY: run check deps tools netlists generated test signoff pending bench layout rules plots \
        energy setup-hold crossings sv datasheet-plots model-records

# ------------------------------------------------------------------------------
# Main targets
# ------------------------------------------------------------------------------

run: deps netlists layout
	signoff sim $(CONFIG) macro --corner $(CORNER)

check: deps generated test pending layout rules sv signoff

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
# SystemVerilog view
# ------------------------------------------------------------------------------
# Each sequence of the whole-macro benches runs in a vvp run of its own, so
# that each starts from an unwritten array. A run passes only if vvp exits
# with 0 and prints PASS.

sv:
	$(PYTHON) sv/make_vectors.py build/sv
	iverilog -g2012 -o build/sv/bench.vvp sv/tb_sessiletrimram.sv sv/sessiletrimram.sv
	@for vectors in build/sv/*.vec; do \
		log=$${vectors%.vec}.log; \
		vvp -n build/sv/bench.vvp +vectors=$$vectors > $$log 2>&1; status=$$?; \
		grep -v 'finish called' $$log; \
		[ $$status -eq 0 ] && grep -qx PASS $$log || exit 1; \
	done
	yosys -q -p "read_verilog -sv sv/sessiletrimram.sv; synth -top sessiletrimram; check -assert"

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# energy: the write energy of each block at tt, for doc/energy.rst.
# setup-hold: setup and hold of the input latches to CLK rising.
# crossings: each block's shortest bench at the crossings of the ranges, for
# doc/crossings.rst. Each bench runs its six corners in its own folder,
# build/crossings/BENCH, whose run.log and post.log hold every figure;
# build/crossings/BENCH.txt holds what signoff printed.

comma := ,
empty :=
space := $(empty) $(empty)

energy: deps netlists layout
	signoff sim $(CONFIG) energy --corner tt

setup-hold: tools
	signoff sim $(CONFIG) setup_hold --corner tt,ss_cold,ff_hot,sf_cold,fs_hot

crossings: deps netlists layout
	@$(MAKE) --no-print-directory -j 3 $(CROSSED:%=crossing-%)
	@cat $(CROSSED:%=build/crossings/%.txt)

crossing-%:
	@mkdir -p build/crossings
	@signoff sim crossings/crossings.toml $* --corner $(subst $(space),$(comma),$(CROSSINGS)) -j 2 \
		--out build/crossings/$* > build/crossings/$*.txt 2>&1 \
		|| echo "$* failed at a crossing, see build/crossings/$*.txt"

# model-records: the model against the replica bench's transistor write over
# supply at three temperatures with typical devices, and the fail probability
# over supply at ss_cold and sf_cold, with one transistor write under supply
# ripple, for doc/model.rst. Its figures are in build/model-records/grid.csv
# and in each run's command.log.

RECORDS      := model/records.toml
RECORDS_OUT  := build/model-records
RECORD_POINTS := tt_cold,tt_room,tt_hot,ss_cold,sf_cold

model-records: deps netlists layout
	signoff sim $(RECORDS) model --corner $(RECORD_POINTS) --at vdd=2.7,3.0,3.3,3.6 -j 4 \
		--out $(RECORDS_OUT)/model > $(RECORDS_OUT).model.txt 2>&1 || true
	signoff sim $(RECORDS) ripple --corner tt_room --out $(RECORDS_OUT)/ripple \
		> $(RECORDS_OUT).ripple.txt 2>&1 || true
	$(PYTHON) -m model.grid $(RECORDS_OUT)/model/spec/model $(RECORDS) $(RECORDS_OUT)/grid.csv
	$(PYTHON) doc/plots/write_time.py $(RECORDS_OUT)/grid.csv doc/write_time.png
	@cat $(RECORDS_OUT).ripple.txt

# datasheet-plots: the figures of doc/datasheet.rst. The butterfly is read from
# the run folder of `signoff sim $(CONFIG) snm --corner fs_hot --samples 0`, the
# energy split from that of `make energy`, and the core from the drawn blocks.

datasheet-plots: $(LAYOUTS)
	$(PYTHON) doc/plots/butterfly.py build/signoff/sessiletrimram.sim.snm/spec/snm/fs_hot_temp_-40_vdd_2.7 \
		doc/hold_butterfly.png
	$(PYTHON) doc/plots/energy_split.py build/signoff/sessiletrimram.sim.energy/spec/energy/tt/run.log \
		doc/write_energy_split.png
	$(PYTHON) doc/plots/drawn_core.py build/layout/replica_column.gds build/layout/completion.gds \
		build/layout/guard_delay.gds doc/drawn_core.png
