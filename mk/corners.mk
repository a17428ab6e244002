# Corner name -> process corner, supply, temperature and Liberty suffix,
# as the kit names its own Liberty files.
corner_mos.typ  := mos_tt
corner_vdd.typ  := 1.20
corner_temp.typ := 25
corner_lib.typ  := typ_1p20V_25C
corner_mos.slow  := mos_ss
corner_vdd.slow  := 1.08
corner_temp.slow := 125
corner_lib.slow  := slow_1p08V_125C
corner_mos.fast  := mos_ff
corner_vdd.fast  := 1.32
corner_temp.fast := -40
corner_lib.fast  := fast_1p32V_m40C
