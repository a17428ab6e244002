# Kit dummy fill (Activ/GatPoly, Metal1-5, TopMetal1-2) on a routed block.
# The kit's filler macros, run as shipped, fill the holes of EdgeSeal
# (39/0), which a block without a seal ring has none of: frame the die with
# a temporary EdgeSeal ring, run them, then remove the frame.
#
#   klayout -zz -r block/fill.py -rd output_file=OUT.gds IN.gds
# (PDK_ROOT and PDK set, as mk/kit.mk exports them)
import os
import pya

layout = pya.CellView.active().layout()
top = layout.top_cell()
die = top.bbox()
seal = layout.layer(39, 0)
top.shapes(seal).insert(pya.Region(die.enlarged(1000, 1000)) - pya.Region(die))

macros = os.path.join(os.environ['PDK_ROOT'], os.environ['PDK'], 'libs.tech/klayout/tech/macros')
for area in ('ActGatP', 'Metal', 'TopMetal'):
    pya.Macro(os.path.join(macros, f'sg13g2_filler_{area}.lym')).run()

layout.delete_layer(seal)
opts = pya.SaveLayoutOptions()
opts.gds2_write_timestamps = False  # same input, same bytes
layout.write(output_file, opts)  # noqa: F821 (set by -rd)
