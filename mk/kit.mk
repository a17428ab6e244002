# Kit and tools. Every make run stops here, with "nokit", when the kit is absent.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
KIT      := $(PDK_ROOT)/$(PDK)
ifeq ($(wildcard $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc),)
$(error nokit: the IHP SG13G2 kit is not at $(KIT) (set PDK_ROOT to the folder holding ihp-sg13g2))
endif

# `make` and `make test` check the tools that come with the machine
# first, and stop with one clear error for each one missing
ifneq ($(filter all test,$(or $(MAKECMDGOALS),all)),)
ifneq ($(shell flow/setup.sh tools >&2 && echo ok),ok)
$(error setup: tools missing (each named above))
endif
endif
# Python: the project's venv (flow/setup.sh venv) over the machine's
# PYTHON_EXE, whose modules the kit's run_drc.py and run_lvs.py use; the
# modules of python-requirements.txt are installed into it when missing.
# Every Python script, ours and the kit's, runs in it; make's own runs
# inside make share it.
PYTHON_EXE ?= /opt/eda/bin/python3
VENV_DIR   ?= $(abspath $(BUILD))/venv
ifneq ($(PYTHON_EXE),$(VENV_DIR)/bin/python)
ifneq ($(shell PYTHON_EXE=$(PYTHON_EXE) flow/setup.sh venv $(VENV_DIR) >&2 && echo ok),ok)
$(error setup: no Python venv in $(VENV_DIR) (flow/setup.sh venv))
endif
override PYTHON_EXE := $(VENV_DIR)/bin/python
endif
export PYTHON_EXE VENV_DIR
STDCELL  := $(KIT)/libs.ref/sg13g2_stdcell
KIT_GDS  := $(STDCELL)/gds/sg13g2_stdcell.gds
KIT_LEF  := $(STDCELL)/lef/sg13g2_stdcell.lef
KIT_LYP  := $(KIT)/libs.tech/klayout/tech/sg13g2.lyp
kit_lib   = $(STDCELL)/lib/sg13g2_stdcell_$(corner_lib.$(1)).lib
MAGIC    := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
RUN_DRC  := $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
RUN_LVS  := $(PYTHON_EXE) $(KIT)/libs.tech/klayout/tech/lvs/run_lvs.py
NETGEN_SETUP := $(KIT)/libs.tech/netgen/ihp-sg13g2_setup.tcl
# LVS is judged by tests/lvs_result.tcl; a cell's always with
# $(call lvs_ports,CELL,NETLIST): the layout's port order, the port numbers
# of the cell as Magic built it ($(BUILD)/<cell>/layout/<cell>.mag),
# against the .SUBCKT line of NETLIST, the netlist LVS compared with
# (tests/port_order.tcl). Both runners match ports by name only.
lvs_ports = -ports $(BUILD)/$(1)/layout/$(1).mag $(2) $(1)
LVS_JUDGE := tests/lvs_result.tcl tests/port_order.tcl
NPROC    ?= $(shell nproc)

# Tools that keep state in HOME (KLayout's settings, Yosys's history)
# keep it in the build folder instead: a run writes nothing into HOME.
export KLAYOUT_HOME   := $(abspath $(BUILD))/.home/klayout
export XDG_STATE_HOME := $(abspath $(BUILD))/.home/state
