# Mismatch records beyond CI, committed in doc/ with their generators (runs/mismatch.py,
# runs/attribution.py) and runs/mismatch.toml (outside signoff/, so CI does not run it).
# mismatch: 30 seeded samples through the trim bench and 200 of the vos_op bench at ss and ff
#           -> doc/mismatch.md (about 30 minutes on 4 cores)
# attribution: the offset before trim by VMA device group, 100 samples at ss -> doc/attribution.md
# calibration: 1,000 seeded offsets a corner through the model and the logic, at each corner's
#           parameters from the model's command bench -> doc/calibration.md (runs/calibration.py)
# thd:      the model's THD over a longer record and an amplitude sweep -> doc/thd.md (runs/thd.py)
# noise:    the noise bench at tt and ff with its parts and the in-band noise by device group, at
#           codes 32 and 0 -> doc/noise.md (runs/noise.py; about 2 minutes)
PY   ?= python3
JOBS ?= 6

.PHONY: mismatch attribution calibration thd datasheet noise
mismatch: netlists rtl
	$(PY) runs/mismatch.py $(JOBS)

attribution: netlists
	$(PY) runs/attribution.py ss 100 $(JOBS)

calibration: netlists rtl layout
	$(PY) runs/calibration.py $(JOBS)

thd: netlists layout
	$(PY) runs/thd.py $(JOBS)

noise: netlists layout
	$(PY) runs/noise.py 2

# plots: the datasheet's PNGs (runs/plots.py -> doc/plots/) from the last `make signoff` run and the
# committed records; matplotlib is installed into build/venv, pinned.
VENV := $(BUILD)/venv
MATPLOTLIB := matplotlib==3.9.2
.PHONY: plots
$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(MATPLOTLIB)
	touch $@
plots: $(VENV)/.installed
	$(VENV)/bin/python runs/plots.py

# datasheet: the characterisation tables by netlist source (runs/datasheet.py ->
# doc/datasheet_rows.md); runs the schematic benches itself, reads the last `make signoff` run.
datasheet: netlists rtl
	$(PY) runs/datasheet.py --jobs $(JOBS)
