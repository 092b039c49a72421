# Commuta: build, tests and sign-off. `make help` lists the targets.
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all help test chain signoff layout crossings model-records model-noise-record clean

all: rtl layout

help:
	@echo "make rtl      build the sequencer image that the benches load (build/rtl/commuta_seq_cosim.vvp)"
	@echo "make layout   draw the core's cells into build/gds (layout/core.py)"
	@echo "make test     measurement, noise-folding and sequencer tests"
	@echo "make chain    the main job: the chain bench at tt (signoff sim) and a PNG of the wake-up in build/"
	@echo "make signoff  signoff run on every configuration in signoff/ (the last line is the verdict)"
	@echo "make seq      the sequencer's self-checking Icarus bench and reset test"
	@echo "make crossings  the short benches at the crossings of the specification's ranges (not in CI)"
	@echo "make model-records  the model's gain against frequency and ripple over 100 mismatch draws (not in CI)"
	@echo "make model-noise-record  a 1000 s input-noise record from the folded spectrum at ff_hot (not in CI)"

include rtl/rtl.mk

test: rtl
	$(PYTHON) -m pytest -q tests
	bash tests/seq/test_bench_catches.sh
	bash tests/seq/test_seq_sh.sh

layout:
	$(PYTHON) layout/core.py build/gds

chain: rtl layout
	signoff sim signoff/commuta.toml chain --corner tt
	$(PYTHON) scripts/plot_wake.py build/signoff/commuta.sim.chain/spec/chain build/chain_wake.png

signoff: rtl layout
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

CROSSINGS := ss_cold,ff_hot_lowv,ss_passlow,ff_passhigh,ss_hot_lowv,ss_hot_highv,ff_cold_highv,ff_cold_lowv
crossings: rtl layout
	signoff sim benches/crossings.toml quiet --corner $(CROSSINGS) --samples 2 --at voff=0.05 --out build/crossings/quiet
	signoff sim benches/crossings.toml loop pd --corner $(CROSSINGS) --out build/crossings/loop_pd

MODEL_CORNER ?= tt
model-records: rtl layout
	signoff sim signoff/commuta.toml model_blocks --corner $(MODEL_CORNER) -j 1 --out build/records/$(MODEL_CORNER)
	$(PYTHON) -m model.records build/records/$(MODEL_CORNER)/spec/model_blocks/$(MODEL_CORNER)/params.txt \
	  --png build/records/$(MODEL_CORNER) | tee build/records/$(MODEL_CORNER)/records.txt

# a long noise record from the folded spectrum of one noise run (the worst corner, ff_hot, by default)
NOISE_CORNER ?= ff_hot
model-noise-record: rtl layout
	signoff sim signoff/commuta.toml noise --corner $(NOISE_CORNER) -j 1 --out build/records/noise_$(NOISE_CORNER)
	$(PYTHON) -m model.noise_record build/records/noise_$(NOISE_CORNER)/spec/noise/$(NOISE_CORNER) \
	  | tee build/records/noise_$(NOISE_CORNER)/record.txt

clean:
	rm -rf build spec
