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
slews = [0.01, 0.76, 1.5]
loads = [1.18, 3.46, 15.6]
data = "OUT"
