# ORFS design config of the spine block; driven by mk/block.mk, which sets
# VULPES_ROOT (repository) and VULPES_BUILD (build folder), both absolute.
ifeq ($(and $(VULPES_ROOT),$(VULPES_BUILD)),)
$(error block/spine/config.mk: VULPES_ROOT and VULPES_BUILD must be set (run it through mk/block.mk))
endif

export DESIGN_NAME     = spine
export DESIGN_NICKNAME = spine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(VULPES_ROOT)/block/spine/spine.v
# every timing constraint, the clock period too (ABC's included), is there
export SDC_FILE      = $(VULPES_ROOT)/block/spine/constraint.sdc

# The project cells the RTL instantiates, CELL:COUNT (the block tests
# require each in the routed block, every instance connected)
VULPES_CELLS = dtsaff_1:8 isolo_1:8
# their views from the repository and the build
export ADDITIONAL_LEFS      = $(VULPES_ROOT)/lef/vulpes_shift.lef
export ADDITIONAL_TYP_LIBS  = $(VULPES_ROOT)/lib/vulpes_shift_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(VULPES_ROOT)/lib/vulpes_shift_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(VULPES_ROOT)/lib/vulpes_shift_fast_1p32V_m40C.lib
export ADDITIONAL_GDS       = $(foreach c,$(VULPES_CELLS),$(VULPES_BUILD)/$(word 1,$(subst :, ,$(c)))/$(word 1,$(subst :, ,$(c))).gds)
# only the RTL instances may place them
export DONT_USE_CELLS += $(foreach c,$(VULPES_CELLS),$(word 1,$(subst :, ,$(c))))

# The stock power grid needs a die of about 200 um; a small core inside it
# leaves the rest free for the kit's Activ and metal fill, which the chip
# density rules need (rows of cells block most Activ fill).
export DIE_AREA  = 0 0 200 200
export CORE_AREA = 60 60.48 139.68 139.86
export PLACE_DENSITY = 0.60

# decap cells break M1.b (KIT-NOTES): fill cells only. Dummy fill is the
# kit's own, added after the flow (block/fill.py), not ORFS density_fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 0

# the detailed router's seed, fixed (SPEC.md: block sign-off values)
export OR_SEED = 1
