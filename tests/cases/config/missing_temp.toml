model_file = "models/sky130.lib.spice"
temp_min_c = -40.0
temp_max_c = 125.0

[[corner]]
name = "tt"
section = "tt"
vccd = 1.80
vddio = 3.30
used_by = ["liberty"]
