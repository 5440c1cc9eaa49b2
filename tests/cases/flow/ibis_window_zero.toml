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
typ = "cold"
file = "sky130_fd_io__top_gpiov2_cold.ibs"
r_pkg_ohm = 0.05
l_pkg_nh = 1.0
c_pkg_pf = 0.5
vt_window_ns = 0
