model_file = "models/sky130.lib.spice"
temp_min_c = -40
temp_max_c = 125

[[corner]]
name = "tt"
section = "tt"
temp_c = 25
vccd = 1.8
vddio = 3.3
pace = 0
used_by = ["liberty"]
