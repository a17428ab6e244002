# Magic batch: LEF abstract of a built cell into the run folder.
# Environment: VS_CELL, VS_MAG (folder of the .mag), VS_OUT run folder.
set cell $env(VS_CELL)
addpath $env(VS_MAG)
load $cell
cd $env(VS_OUT)
lef write $cell
quit -noprompt
