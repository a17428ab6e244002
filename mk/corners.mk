# Corner name -> process corner, supplies (VDD the 1.2 V core, VDDH the
# 3.3 V thick-oxide rail), temperature and Liberty suffix, as the kit
# names its own Liberty files (the IO library's VDDH per corner).
corner_mos.typ  := mos_tt
corner_vdd.typ  := 1.20
corner_vddh.typ := 3.3
corner_temp.typ := 25
corner_lib.typ  := typ_1p20V_25C
corner_mos.slow  := mos_ss
corner_vdd.slow  := 1.08
corner_vddh.slow := 3.0
corner_temp.slow := 125
corner_lib.slow  := slow_1p08V_125C
corner_mos.fast  := mos_ff
corner_vdd.fast  := 1.32
corner_vddh.fast := 3.6
corner_temp.fast := -40
corner_lib.fast  := fast_1p32V_m40C
# The table point of the datasheets' figures, the Verilog model's delays
# and the direct benches: input slew (ns, 20-80 %) and load (pF)
point_slew := 0.174
point_load := 0.0234
