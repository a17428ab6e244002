# Kit and tools. Every make run stops here, with "nokit", when the kit is absent.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT      := $(PDK_ROOT)/$(PDK)
ifeq ($(wildcard $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc),)
$(error nokit: the IHP SG13G2 kit is not at $(KIT) (set PDK_ROOT to the folder holding ihp-sg13g2))
endif

PYTHON_EXE ?= /opt/eda/bin/python3
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
KIT_GDS  := $(STDCELL)/gds/sg13g2_stdcell.gds
kit_lib   = $(STDCELL)/lib/sg13g2_stdcell_$(corner_lib.$(1)).lib
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
RUN_DRC  := $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
RUN_LVS  := $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
NETGEN_SETUP := $(KIT)/libs.tech/netgen/ihp-sg13g2_setup.tcl
NPROC    ?= $(shell nproc)

# Tools that keep state in HOME (KLayout's settings, Yosys's history)
# keep it in the build folder instead: a run writes nothing into HOME.
export KLAYOUT_HOME   := $(abspath $(BUILD))/.home/klayout
export XDG_STATE_HOME := $(abspath $(BUILD))/.home/state
