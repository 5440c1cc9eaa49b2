* A transistor line that names three nodes

.subckt finger_cell PAD G VDD VSS
X1 PAD G VDD VDD test_nfet ad=1 pd=6 as=2 ps=7 w=5 l=0.6
X2 PAD G VDD test_nfet ad=1.5 pd=6.5 as=2.5 ps=7.5 w=5 l=0.6
.ends finger_cell
