* generated network board_z1, a series 0.15 ohm and 3e-09 H, written by ixems icem-networks from the sample's [[network]] entry
.subckt board_z1 high low
r1 high n1 0.15
l1 n1 low 3e-09
.ends board_z1
