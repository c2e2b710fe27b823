# The drawn core: one Magic Tcl script a cell (layout/vma.tcl, cmfb.tcl, gaincaps.tcl), each run in
# batch in $(BUILD)/layout/, where it writes CELL.mag, the kit's generated device cells beside it,
# and CELL.gds (read by doc/layout_png.py for the small plots in doc/). Sources only are committed.
# A missing tool, kit file or layout script stops the target with a message naming it.
BUILD       ?= build
PDK_ROOT    ?= /opt/pdk
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := gaincaps cmfb vma
PYTHON_EXE  ?= python3

.PHONY: layout layout-png $(patsubst %,layout-%,$(LAYOUT_CELLS))
layout: $(patsubst %,layout-%,$(LAYOUT_CELLS))

$(patsubst %,layout-%,$(LAYOUT_CELLS)): layout-%:
	@command -v magic >/dev/null || { echo "make: missing tool: magic (the layout scripts run in Magic)"; exit 1; }
	@test -f $(MAGICRC) || { echo "make: missing kit file: $(MAGICRC) (set PDK_ROOT to the SKY130 kit)"; exit 1; }
	@test -f layout/$*.tcl || { echo "make: missing layout script: layout/$*.tcl"; exit 1; }
	@mkdir -p $(BUILD)/layout
	@rm -f $(BUILD)/layout/$*.mag $(BUILD)/layout/$*.gds
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  > $*.log 2>&1 < /dev/null || { tail -20 $*.log; echo "make: magic failed on layout/$*.tcl"; exit 1; }
	@test -f $(BUILD)/layout/$*.mag || { tail -20 $(BUILD)/layout/$*.log; echo "make: layout/$*.tcl wrote no $*.mag"; exit 1; }
	@test -f $(BUILD)/layout/$*.gds || { tail -20 $(BUILD)/layout/$*.log; echo "make: layout/$*.tcl wrote no $*.gds"; exit 1; }

# small PNG plots of the drawn cells, from the GDS that `make layout` writes (KLayout's Python module)
layout-png: layout
	@$(PYTHON_EXE) -c 'import klayout.db, klayout.lay' 2>/dev/null || { echo "make: missing Python module klayout (PYTHON_EXE=$(PYTHON_EXE))"; exit 1; }
	for c in $(LAYOUT_CELLS); do $(PYTHON_EXE) doc/layout_png.py $(BUILD)/layout/$$c.gds doc/layout_$$c.png || exit 1; done
