# No cell equals a kit cell: Activ, GatPoly and Metal1 XORed with every
# sg13g2_stdcell cell of the same width, R0 and MY (tests/kit_xor.py); the
# output names the nearest kit cell, slid site by site whatever its width.
$(foreach c,$(CELLS),$(eval $(call add_test,$(c).kit_xor,$(BUILD)/$(c)/$(c).gds tests/kit_xor.py tests/kit_layers.py,\
	$(PYTHON_EXE) tests/kit_xor.py $(c) $(BUILD)/$(c)/$(c).gds $(KIT_GDS) $(KIT_LEF) $(KIT_LYP))))
