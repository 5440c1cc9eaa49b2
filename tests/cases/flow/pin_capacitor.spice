* A behavioural stand-in for the charge-over-swing tests: a capacitor of cap_pf picofarads on OUT
* with a resistor of leak_ohm beside it, a DC path that must not count, and 0.25 pF on OE_N
.param cap_pf=1 leak_ohm=1e15
.subckt sky130_fd_io__top_gpiov2 PAD OUT OE_N VDDIO VSSIO
cout OUT 0 {cap_pf * 1e-12}
rleak OUT 0 {leak_ohm}
coe_n OE_N 0 0.25e-12
.ends
