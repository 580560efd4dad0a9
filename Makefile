# -----------------------------------------------------------------------------
# Makefile    Pepcap benches, sizing and sign-off
# -----------------------------------------------------------------------------
CONFIG  ?= signoff/pepcap.toml
PYTHON  ?= python3
CORNER  ?= tt
BENCHES ?= headroom

.PHONY: all test unit layout layout-png signoff sizing sim crossings plots spectra spl-sweep lock clean

# typical channel and its figures
all:
	signoff sim $(CONFIG) channel --corner tt

# what CI runs
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

# drawn blocks, GDS in build/gds
DRAWN   := pepcap_fbarray pepcap_pseudor pepcap_ota
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	$(PYTHON) $< $@

# layout pictures for the datasheet
layout-png: $(DRAWN:%=doc/plots/%.png)

doc/plots/%.png: build/gds/%.gds layout/png.py
	$(PYTHON) layout/png.py $< $@

signoff:
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml|*/corners.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

# input pair and mirror sizing, tables in build/sizing
sizing:
	$(PYTHON) -m sizing

# one bench at one corner: make sim BENCH=noise CORNER=ff_hot
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# benches at the 32 crossings and the locked corners, two runs at a time:
# make crossings BENCHES="headroom noise"
crossings:
	$(PYTHON) -m pepcap.crossings $(BENCHES)

# model records in doc/, too long for CI; a failed run is listed in its record
spectra: layout
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --at temp=-40,27,85 -j 8 --out build/model/spectra
	$(PYTHON) -m pepcap.records spectra build/model/spectra

spl-sweep: layout
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/model/spl
	$(PYTHON) -m pepcap.records spl-sweep build/model/spl

# datasheet plots from the last signoff run
plots:
	$(PYTHON) doc/plots.py

lock:
	signoff lock

clean:
	rm -rf build
