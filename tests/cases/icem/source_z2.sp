* generated network source_z2, a series 0.2 ohm and 2e-09 F, written by ixems icem-networks from the sample's [[network]] entry
.subckt source_z2 high low
r1 high n1 0.2
c1 n1 low 2e-09
.ends source_z2
