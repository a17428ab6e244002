# Magic batch: extract a built cell. Writes, in the run folder,
#   <cell>.lvs.spice  devices only, for netgen
#   <cell>.pex.spice  devices and parasitic capacitance, for ngspice
# Environment: VS_CELL, VS_MAG (folder of the .mag), VS_OUT run folder.
set cell $env(VS_CELL)
addpath $env(VS_MAG)
cd $env(VS_OUT)
load $cell
select top cell
extract path $env(VS_OUT)
# the (lvs) variant writes plain MOSFETs, which netgen compares with the CDL
extract style ngspice(lvs)
extract all
ext2spice lvs
ext2spice -p $env(VS_OUT) -o $cell.lvs.spice
# the default variant writes the kit's model subcircuits, for ngspice
extract style ngspice()
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p $env(VS_OUT) -o $cell.pex.spice
quit -noprompt
