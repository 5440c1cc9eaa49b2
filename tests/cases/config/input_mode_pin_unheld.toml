kit_spice = "kit/pads.spice"
kit_liberty = "kit/lib/{cell}_{twin}.lib"

[[cell]]
name = "pad_cell"
input_mode_pin = "NO_SUCH_PIN"
power_up = ["ENABLE_H"]
open_pins = ["IN"]

[cell.static_levels]
ENABLE_H = 1
SLOW = 0

[[cell.supply]]
pin = "VDDIO"
rail = "io"
r_pkg_ohm = 0.05
l_pkg_nh = 1.0

[[cell.supply]]
pin = "VSSIO"
rail = "ground"
r_pkg_ohm = 0.05
l_pkg_nh = 1.0

[[cell.mode]]
name = "output"
used_for = "OUT to PAD arcs"
moving = ["OUT"]
levels = { OE_N = 0, SLOW = 1 }
