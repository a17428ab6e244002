# A kit cell copied out of the kit's library GDS into a GDS of its own,
# for the kit findings: the same checks as our cells, on the kit's layout.
#
#   $PYTHON_EXE flow/kit_cell.py KIT.gds CELL OUT.gds
#
# The copy holds CELL and the cells it calls, as the kit draws them.
import os
import sys
import klayout.db as db


def fail(msg):
    sys.stderr.write("kit_cell.py: " + msg + "\n")
    sys.exit(1)


def main():
    if len(sys.argv) != 4:
        fail("usage: kit_cell.py KIT.gds CELL OUT.gds")
    kit_gds, name, out = sys.argv[1:]
    if not os.path.isfile(kit_gds):
        fail("nokit: no kit GDS at %s" % kit_gds)
    ly = db.Layout()
    ly.read(kit_gds)
    cell = ly.cell(name)
    if cell is None:
        fail("%s: no cell %s" % (kit_gds, name))
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.select_cell(cell.cell_index())
    ly.write(out + ".tmp", opt)
    os.replace(out + ".tmp", out)


main()
