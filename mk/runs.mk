# Runs beyond CI whose results are recorded in doc/ (not run by CI). Included by the main Makefile.
# crossings: every bench with corners at the crossings of the specification's ranges
# (runs/crossings.toml), recorded in doc/crossings.md with each row's margin; JOBS cores.
# It needs the layout too once signoff/risvma.toml names a layout key.
BUILD ?= build
PY    ?= python3
JOBS  ?= 6
CROSSINGS_NEEDS := netlists rtl $(if $(shell grep -sE '^[[:space:]]*layout[[:space:]]*=' signoff/risvma.toml),layout)

.PHONY: crossings
crossings: $(CROSSINGS_NEEDS)
	$(PY) runs/crossings.py --jobs $(JOBS)
