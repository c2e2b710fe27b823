#!/usr/bin/env python3
"""Generator: writes a small PNG plot of a drawn cell for the datasheet.

Reads a GDS file (as `make layout` writes it in build/layout/) with KLayout's Python module and
draws its top cell, every hierarchy level, about 600 px wide, in the kit's layer colours
($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp when it is there).
Run with the Python that has the klayout module:
    $PYTHON_EXE doc/layout_png.py build/layout/gaincaps.gds doc/layout_gaincaps.png
A missing or unreadable GDS, or one with no single top cell, exits non-zero with a message.
"""
import os
import sys

WIDTH = 600


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: no GDS file {gds} (run `make layout` first)")
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError:
        sys.exit("layout_png.py: the klayout Python module is missing (use $PYTHON_EXE)")

    layout = db.Layout()
    try:
        layout.read(gds)
    except Exception as err:  # KLayout raises its own RuntimeError on a damaged file
        sys.exit(f"layout_png.py: cannot read {gds}: {err}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"layout_png.py: {gds} has {len(tops)} top cells, expected one")
    top = tops[0]
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"layout_png.py: top cell {top.name} of {gds} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp, index, True)  # kit colours; layers it lacks get defaults
    view.max_hier()
    view.zoom_fit()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(png, WIDTH, height)
    if not os.path.isfile(png):
        sys.exit(f"layout_png.py: KLayout wrote no {png}")
    print(f"layout_png.py: {png}, {WIDTH} x {height} px, top cell {top.name}, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
