[[arc]]
cell = "sky130_fd_io__top_gpiov2"
name = "out_pad_fast"
mode = "push_pull_fast"
input = "OUT"
output = "PAD"
timing_type = "combinational"
timing_sense = "positive_unate"
when = "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW"
corners = ["tt"]
slews = [0.01, 0.010001]
loads = [1e-06]

[[ibis]]
cell = "sky130_fd_io__top_gpiov2"
model = "gpiov2_pp_fast"
mode = "push_pull_fast"
tri_state_mode = "tri_state"
input_mode = "input"
data = "OUT"
enable = "OE_N"
pad = "PAD"
input = "IN"
typ = "tt"
min = "ss"
max = "ff_3v6"
r_pkg_ohm = 0.05
l_pkg_nh = 1.0
c_pkg_pf = 0.5
extra = ["cold"]
