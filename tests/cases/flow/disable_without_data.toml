[[arc]]
cell = "sky130_fd_io__top_gpiov2"
name = "oe_pad_disable"
mode = "tri_state"
input = "OE_N"
output = "PAD"
timing_type = "three_state_disable"
timing_sense = "positive_unate"
when = "DM[2] & DM[1] & !DM[0] & !SLOW"
corners = ["tt"]
slews = [0.01, 0.76, 1.5]
loads = [1.18, 3.46, 15.6]
