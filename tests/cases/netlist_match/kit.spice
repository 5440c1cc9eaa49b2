* Small kit for the layout match

.SUBCKT top_cell PAD VDD VSS
*.PININFO PAD:B VDD:B VSS:B
Xa PAD VDD mid_block
Xb PAD VSS mid_block
Xone PAD VSS single_block
Xesd PAD VSS VSS VSS sky130_fd_pr__esd_nfet_g5v0d10v5 m=1 w=5.4 l=0.6 mult=1
.ENDS top_cell

.SUBCKT unused_block A
RU A A sky130_fd_pr__res_generic_m1 W=1 L=1
.ENDS unused_block

.SUBCKT mid_block A B
Xs A net1 short_block
Xt net1 B short_block
.ENDS mid_block

.SUBCKT short_block A B
RI1 A n1 sky130_fd_pr__res_generic_m1 W=0.66 L=0.01
RI2 B n1 sky130_fd_pr__res_generic_m1 w=0.66 l=0.01
RI3 A
+ B sky130_fd_pr__res_generic_m2 W=0.26
* comment between continuation rows
+ L=0.01
.ENDS short_block

.SUBCKT single_block A B
RI8 A B sky130_fd_pr__res_generic_m1 W=0.02 L=0.005
RI9 n2 B sky130_fd_pr__res_generic_m1 W=0.02 L=0.005
Xdiode A B sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ENDS single_block
