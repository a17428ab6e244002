# Render a cell's layout to PNG with the kit's layer colours, for the
# datasheet. Width fixed in pixels, height from the cell's aspect ratio.
#
#   $PYTHON_EXE flow/png.py CELL CELL.gds LAYERS.lyp OUT.png
import os
import sys
import klayout.lay as lay

WIDTH_PX = 800


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: png.py CELL CELL.gds LAYERS.lyp OUT.png")
    name, gds, lyp, out = sys.argv[1:]
    if not os.path.isfile(lyp):
        sys.exit("png.py: nokit: no kit layer properties at %s" % lyp)
    if not os.path.isfile(gds):
        sys.exit("png.py: %s: no such file" % gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    ci = view.load_layout(gds, True)
    ly = view.cellview(ci).layout()
    cell = ly.cell(name)
    if cell is None:
        sys.exit("png.py: %s: no cell %s" % (gds, name))
    view.cellview(ci).cell = cell
    view.load_layer_props(lyp)
    view.max_hier()
    box = cell.dbbox()
    view.zoom_box(box.enlarged(0.1, 0.1))
    height = int(WIDTH_PX * (box.height() + 0.2) / (box.width() + 0.2))
    view.save_image(out, WIDTH_PX, height)


main()
