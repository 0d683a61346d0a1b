# ----------------------------------------------------------------------------
# Makefile    OLATS build, simulation and tests
# ----------------------------------------------------------------------------

CONFIG  := signoff/olats.toml
CORNER  ?= tt
BENCHES := top int1_ac int2_ac wake startup pd fe_tran cmp ctrl

.PHONY: deps sim test signoff bench corners alpha typical-gain clean

# Python packages of the measurement code
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# whole circuit at one corner
sim: deps
	signoff sim $(CONFIG) top --corner $(CORNER)

# measurement code
test: deps
	python3 -m pytest -q tests

# every row at every corner
signoff: deps
	signoff run $(CONFIG)

# one bench: make bench BENCH=int1_ac CORNER=ss_cold
bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench at the three corners, one after another
corners:
	for bench in $(BENCHES); do for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# front-end residual against alpha at the three corners, no mismatch
alpha: deps
	signoff sim $(CONFIG) alpha --corner tt,ss_cold,ff_hot

# Typical gain of the one-point trim (olats/typical.py) from bench trim at
# tt without mismatch. The bench fails while olats/typical.py is missing, but
# it writes trim.json first, so the generator can still read it.
TRIM_TT := build/signoff/olats.sim.trim/spec/trim/tt
typical-gain: deps
	-signoff sim $(CONFIG) trim --corner tt --samples 0
	python3 -m olats.typical_gain $(TRIM_TT)

clean:
	rm -rf build
