# Runs beyond CI whose results are recorded in doc/ (not run by CI). Included by the main Makefile.
# crossings: every bench with corners at the crossings of the specification's ranges
# (runs/crossings.toml), recorded in doc/crossings.md with each row's margin; JOBS cores.
# It needs the layout: signoff/risvma.toml simulates vma, cmfb and gaincaps from their layouts.
BUILD ?= build
PY    ?= python3
JOBS  ?= 6

.PHONY: crossings
crossings: netlists rtl layout
	$(PY) runs/crossings.py --jobs $(JOBS)
