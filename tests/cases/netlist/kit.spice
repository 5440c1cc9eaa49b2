* Small pad kit for netlist preparation

.SUBCKT top_cell PAD IN VDD VSS
*.PININFO PAD:B IN:O VDD:B VSS:B
Xmid0 PAD IN VDD VSS mid_block
Xmid1 PAD IN VDD
+ VSS mid_block
Xleaf PAD VSS leaf_block
R1 PAD VSS sky130_fd_pr__res_generic_m1 W=1 L=0.5
.ENDS top_cell

.SUBCKT unused_block A B
XU A B leaf_block
.ENDS unused_block

.SUBCKT mid_block A B VDD VSS
Xesd_narrow A B VSS VSS test_esd_nfet m=1 w=17.49
* comment between continuation rows
+ l=0.6 mult=1
Xesd_wide A B VSS VSS test_esd_nfet m=1 w=17.5 l=0.6 mult=1
Xleaf A VSS leaf_block
.ENDS mid_block

.SUBCKT leaf_block A VSS
Xn1 A A VSS VSS test_nfet w = 30 l = 0.5 nf=2
.ENDS leaf_block

.SUBCKT fingered A VSS
Xfingers A A VSS VSS test_esd_nfet w=40 l=0.6 nf=4
.ENDS fingered
