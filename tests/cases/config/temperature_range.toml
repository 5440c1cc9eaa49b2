model_file = "models/sky130.lib.spice"
temp_min_c = -40
temp_max_c = 125

[[corner]]
name = "below_min"
section = "ff"
temp_c = -40.1
vccd = 1.95
vddio = 3.60
used_by = ["liberty_extra"]

[[corner]]
name = "at_min"
section = "ff"
temp_c = -40
vccd = 1.95
vddio = 3.60
used_by = ["liberty"]

[[corner]]
name = "at_max"
section = "ss"
temp_c = 125
vccd = 1.60
vddio = 3.00
used_by = ["liberty"]

[[corner]]
name = "above_max"
section = "ss"
temp_c = 125.1
vccd = 1.60
vddio = 3.00
used_by = ["liberty_extra"]
