* generated network die_z2, a series 0.5 ohm and 1e-09 F, written by ixems icem-networks from the sample's [[network]] entry
.subckt die_z2 high low
r1 high n1 0.5
c1 n1 low 1e-09
.ends die_z2
