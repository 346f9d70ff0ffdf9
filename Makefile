# ==============================================================================
# Makefile  build, benches and tests of coeur-lock
# ==============================================================================

CONFIG  := signoff/coeur_lock.toml
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all test plots signoff vco drift divider pump bias settling loop loop-whole loop-slice sizing clean

all: test signoff

# ------------------------------------------------------------------ tests
test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------ sign-off
signoff:
	signoff run $(CONFIG)

# ------------------------------------------------------------------ benches, one corner
vco drift divider pfd pump bias settling loop loop-whole loop-slice:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# ------------------------------------------------------------------ sizing sweeps
sizing:
	for script in sizing/*_*.py; do $(PYTHON) $$script || exit 1; done

# ------------------------------------------------------------------ datasheet plots, from the last sign-off run
RUN ?= the last sign-off run
plots:
	$(PYTHON) doc/plots.py --run "$(RUN)" \
	    --curve build/signoff/coeur_lock/spec/vco/tt/vco_curve.txt \
	    --settling build/signoff/coeur_lock/spec/loop/tt/settling.txt

clean:
	rm -rf build
