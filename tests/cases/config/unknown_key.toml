model_file = "models/sky130.lib.spice"
temp_min_c = -40.0
temp_max_c = 125.0

[[corner]]
name = "tt"
section = "tt"
temp_c = 25.0
vccd = 1.80
vdd_io = 3.30
used_by = ["liberty"]
