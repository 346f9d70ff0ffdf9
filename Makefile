# ==============================================================================
# Makefile  build, benches and tests of coeur-lock
# ==============================================================================

CONFIG     := signoff/coeur_lock.toml
CORNER     ?= tt
PYTHON     ?= python3
PYTHON_EXE ?= python3

.PHONY: all test plots signoff vco drift start divider pfd pump charge spur gating bias search_counter release settling model loop loop-counter loop-whole loop-slice logic params divider-sweep divider-sweep-extracted crossings sizing layout wired clean

all: test signoff

# ------------------------------------------------------------------ tests
test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------ sign-off
signoff: layout wired
	signoff run $(CONFIG)

# ------------------------------------------------------------------ benches, one corner
vco drift start divider pfd pump charge spur gating bias search_counter release settling model loop loop-counter loop-whole loop-slice logic: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------ model parameters and trim table, generated
params: layout
	for corner in tt slow fast; do \
	    signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	    $(PYTHON) model/params.py $$corner || exit 1; \
	done
	$(PYTHON) model/trim_table.py

# ------------------------------------------------------------------ divider sweep, outside CI
divider-sweep: wired
	$(PYTHON) benches/divider_sweep.py

divider-sweep-extracted: layout
	signoff extract signoff/div23_cml.toml
	$(PYTHON) benches/divider_sweep.py --extracted --run "make divider-sweep-extracted"

# ------------------------------------------------------------------ shortest bench of each block at the crossings, outside CI
# The start row holds -40 C, so its runs give each crossing its own temperature.
CROSSINGS := slow_cold,fast_hot_low,slow_passives_fast,fast_passives_slow
crossings: layout wired
	status=0; \
	signoff sim benches/crossings_pll.toml bias vco pfd pump search_counter release \
	    --corner $(CROSSINGS) -j 8 --out build/crossings/pll || status=1; \
	signoff sim benches/crossings_pll.toml start --corner slow_cold,fast_passives_slow \
	    --at temp=-40 -j 2 --out build/crossings/start_cold || status=1; \
	signoff sim benches/crossings_pll.toml start --corner fast_hot_low,slow_passives_fast \
	    --at temp=125 -j 2 --out build/crossings/start_hot || status=1; \
	signoff sim benches/crossings_cells.toml cell1 cell2 \
	    --corner $(CROSSINGS) -j 8 --out build/crossings/cells || status=1; \
	exit $$status

# ------------------------------------------------------------------ sizing sweeps
sizing:
	for script in sizing/*_*.py; do $(PYTHON) $$script || exit 1; done

# ------------------------------------------------------------------ layout of the gated CML cells, GDS in build/layout
layout:
	$(PYTHON_EXE) layout/div23_cml.py

# ------------------------------------------------------------------ drawn cells with estimated wire loads, for the PLL benches
wired:
	$(PYTHON) sizing/wire_loads.py

# ------------------------------------------------------------------ datasheet plots, from the last sign-off run
RUN ?= the last sign-off run
plots:
	$(PYTHON) doc/plots.py --run "$(RUN)" \
	    --curve build/signoff/coeur_lock/spec/vco/tt/vco_curve.txt \
	    --settling build/signoff/coeur_lock/spec/loop/tt/settling_ratio.txt

clean:
	rm -rf build
