* A behavioural driver for the release tests. It drives 20 mA into PAD, in OUT's sense, while OE_N
* is low; as OE_N rises its current falls in proportion down to the share floor_share of the driven
* value, which it keeps while OE_N is high.
.param floor_share=0
.subckt sky130_fd_io__top_gpiov2 PAD OUT OE_N VDDIO VSSIO
bdrive PAD 0 i = -0.02 * (2 * v(OUT) / 1.8 - 1) * (floor_share + (1 - floor_share) * max(0, 1 - v(OE_N) / 1.8))
.ends
