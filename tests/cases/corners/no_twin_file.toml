model_file = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
temp_min_c = -40.0
temp_max_c = 125.0

# twin names a Liberty file that the kit does not ship
[[corner]]
name = "tt"
section = "tt"
temp_c = 25.0
vccd = 1.80
vddio = 3.30
twin = "nokit_tt_025C_1v80_3v30"
used_by = ["liberty"]

[[corner]]
name = "cold"
section = "ff"
temp_c = -55.0
vccd = 1.95
vddio = 3.60
pace = 0.7
used_by = ["liberty_extra"]
