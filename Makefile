# ----------------------------------------------------------------------------
# Makefile    OLATS build, simulation and tests
# ----------------------------------------------------------------------------

CONFIG  := signoff/olats.toml
CORNER  ?= tt
BENCHES := top int1_ac int2_ac wake startup pd fe_tran cmp ctrl

.PHONY: deps sim test signoff bench corners crossings clean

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

# crossed corners outside CI, written to doc/verification.rst
crossings: deps
	python3 -m olats.crossings

clean:
	rm -rf build
