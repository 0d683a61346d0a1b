# ----------------------------------------------------------------------------
# Makefile    OLATS build, simulation and tests
# ----------------------------------------------------------------------------

CONFIG  := signoff/olats.toml
CORNER  ?= tt
BENCHES := top int1_ac int2_ac wake startup pd fe_tran cmp ctrl noise

.PHONY: deps layout plot plots datasheet sim test signoff bench corners logic flow alpha typical-gain crossings clean

# Python packages of the measurement code
deps:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# drawn first integrator, remade every time
layout:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/olats_int1.py -rd out=build/gds/olats_int1.gds

# whole circuit at one corner
sim: deps layout
	signoff sim $(CONFIG) top --corner $(CORNER)

# measurement code
test: deps
	python3 -m pytest -q tests

# every row at every corner
signoff: deps layout
	signoff run $(CONFIG)

# one bench: make bench BENCH=int1_ac CORNER=ss_cold
bench: deps layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench at the three corners, one after another
corners: layout
	for bench in $(BENCHES); do for corner in tt ss_cold ff_hot; do \
	  signoff sim $(CONFIG) $$bench --corner $$corner || exit 1; done; done

# decimator bench in Icarus
logic: deps
	signoff sim $(CONFIG) logic --corner tt

# decimator through the OpenROAD flow
flow: deps
	signoff sim $(CONFIG) flow --corner tt

# front-end residual against alpha at the three corners, no mismatch
alpha: deps
	signoff sim $(CONFIG) alpha --corner tt,ss_cold,ff_hot

# Typical gain of the one-point trim (olats/typical.py) from bench trim at
# tt without mismatch, on a committed circuit. The bench fails while
# olats/typical.py is missing, and row trim_typical_gain fails while it is
# stale, but the bench writes trim.json first, so the generator can still
# read it.
TRIM_TT := build/signoff/olats.sim.trim/spec/trim/tt
typical-gain: deps
	-signoff sim $(CONFIG) trim --corner tt --samples 0
	python3 -m olats.typical_gain $(TRIM_TT)

# crossed corners outside CI, written to doc/verification.rst
crossings: deps
	python3 -m olats.crossings

clean:
	rm -rf build

# Picture of the layout with its checks, from a finished `signoff run` of
# signoff/olats_int1.toml: make plot RUN_NAME="clean-clone CI run of revision abc1234"
plot: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/plot.py -rd gds=build/gds/olats_int1.gds -rd png=build/gds/olats_int1.png \
	  -rd box=build/gds/olats_int1.box.json
	python3 -m olats.plots layout $(RUN_INT1) --title "$(RUN_NAME)" --image build/gds/olats_int1.png \
	  --box build/gds/olats_int1.box.json --out doc/olats_int1_layout.png

# Datasheet plots and row table from a finished `signoff run`, named by RUN_NAME:
# make datasheet RUN_NAME="clean-clone CI run of revision abc1234"
RUN      ?= build/signoff/olats
RUN_INT1 ?= build/signoff/olats_int1
plots: deps
	python3 -m olats.plots trim $(RUN) --title "bench trim, $(RUN_NAME)" --out doc/trim_error.png
	python3 -m olats.plots noise $(RUN) --title "bench noise (estimate from .noise), $(RUN_NAME)" --out doc/resolution.png

datasheet: plots
	python3 -m olats.datasheet --run "$(RUN_NAME)" --markdown build/readme_rows.md \
	  signoff/olats.limits.toml=$(RUN)/spec/values.csv \
	  signoff/olats_int1.limits.toml=$(RUN_INT1)/spec/values.csv
	python3 -m olats.datasheet --run "$(RUN_NAME)" --own --out doc/datasheet_own_rows.rst \
	  --markdown build/readme_own_rows.md signoff/olats.toml=$(RUN)/spec/values.csv
