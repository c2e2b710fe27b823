# risvma build: netlists from the xschem schematics, the logic for d_cosim,
# and the project's own tests. `make help` lists the targets.
SHELL := /bin/bash
CELLS   := vma cmfb bias trimdac comparator clkgen tgate gaincaps inv
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PY      ?= python3
BUILD   := build

include mk/logic.mk
include mk/flow.mk
include mk/layout.mk
include mk/runs.mk
include mk/records.mk

NETLISTS := $(patsubst %,$(BUILD)/xschem/%.spice,$(CELLS))

.PHONY: all help tools netlists sim test signoff clean
all: netlists rtl

help:
	@echo "make tools     check that every tool and the kit are here"
	@echo "make netlists  SPICE netlists of the leaf cells' xschem schematics (xschem/*.sch) in build/xschem"
	@echo "make rtl       the trim logic compiled for ngspice's d_cosim (Icarus)"
	@echo "make sim       the whole circuit at typical: trims, then amplifies (signoff sim ... func)"
	@echo "make flow      the trim logic through the kit's stock OpenROAD flow (sky130hd)"
	@echo "make test      the project's own tests"
	@echo "make layout    the drawn core (layout/*.tcl in Magic) into build/layout; layout-png: doc/layout_*.png"
	@echo "make mismatch  30-sample trim record at ss and ff -> doc/mismatch.md (not in CI)"
	@echo "make attribution  offset before trim by VMA device group -> doc/attribution.md (not in CI)"
	@echo "make crossings every bench at the crossings of the ranges -> doc/crossings.md (not in CI)"
	@echo "make calibration  1,000 seeded offsets a corner through the model and the logic -> doc/calibration.md (not in CI)"
	@echo "make thd       the model's THD, 16 periods, five amplitudes -> doc/thd.md (not in CI)"
	@echo "make noise     the noise bench's parts and the noise by device group at tt and ff -> doc/noise.md (not in CI)"

tools:
	@for t in xschem ngspice iverilog vvp yosys magic signoff $(PY); do \
	  command -v $$t >/dev/null || { echo "make: missing tool: $$t (install it; see README)"; exit 1; }; done
	@test -f $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice || \
	  { echo "make: missing kit: $(PDK_ROOT)/sky130A (set PDK_ROOT to the SKY130 kit)"; exit 1; }
	@test -f $(XSCHEMRC) || { echo "make: missing kit file: $(XSCHEMRC)"; exit 1; }

netlists: tools $(NETLISTS)
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(BUILD)/xschem -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "make: xschem wrote no subcircuit $* in $@"; rm -f $@; exit 1; }

# the main job: the whole circuit at typical, trimming then amplifying (prints its figures)
sim: netlists rtl layout
	signoff sim signoff/risvma.toml func --corner tt

test: tools rtl
	bash tests/run_all.sh

# the sign-off itself, every check and corner of every configuration (minutes; CI runs it)
signoff: netlists rtl layout
	for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1 ;; esac; done

clean:
	rm -rf $(BUILD)
