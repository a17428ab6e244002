# Planted faults, one a line: NAME CELL EDIT. flow/fault.tcl applies EDIT
# to a copy of the cell's source at build time:
#   {swap_pins P Q}    the labels of pins P and Q exchanged (their vs::pin lines)
#   {replace RE TEXT}  the one line of the source matching RE replaced by TEXT
# Each must fail both LVS runners and the extracted simulation.
dtsaff_1_inswap dtsaff_1 {swap_pins INP INN}
isolo_1_isoswap isolo_1 {swap_pins ISO A}
