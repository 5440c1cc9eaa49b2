* Output-stage fingers as an extractor writes them, one drawn with drain and source swapped

.subckt finger_cell PAD G VDD VSS
X1 PAD G VDD VDD test_nfet ad=1 pd=6 as=2 ps=7 w=5 l=0.6
X2 PAD G VDD VDD test_nfet ad=1.5 pd=6.5 as=2.5 ps=7.5 w=5 l=0.6
R1 PAD VSS sky130_fd_pr__res_generic_m1 w=1 l=0.5
X3 VDD G PAD VDD test_nfet ad=3 pd=8
+ as=1.25 ps=6.25 w=5 l=0.6
X4 PAD G VSS VSS test_nfet ad=1 pd=6 as=2 ps=7 w=4 l=0.6
.ends finger_cell
