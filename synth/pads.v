// Push-pull fast mode. The pins of the VDDIO, VDDA and VSWITCH domains take their levels from the
// pad's own TIE_HI_ESD and TIE_LO_ESD, since a core tie cell gives only 1.8 V
`define IXEMS_FAST_MODE \
    .DM(3'b110), .SLOW(1'b0), .INP_DIS(1'b0), .ENABLE_VDDIO(1'b1), .HLD_OVR(1'b0), \
    .IB_MODE_SEL(1'b0), .VTRIP_SEL(1'b0), .ANALOG_EN(1'b0), .ANALOG_POL(1'b0), .ANALOG_SEL(1'b0), \
    .TIE_HI_ESD(tie_high), .TIE_LO_ESD(tie_low), \
    .ENABLE_H(tie_high), .HLD_H_N(tie_high), .ENABLE_VDDA_H(tie_high), \
    .ENABLE_INP_H(tie_low), .ENABLE_VSWITCH_H(tie_low)

module ixems_pad_inout (inout PAD, input OUT, input OE_N, output IN);
    wire tie_high, tie_low;
    sky130_fd_io__top_gpiov2 _TECHMAP_REPLACE_ (.PAD(PAD), .OUT(OUT), .OE_N(OE_N), .IN(IN), `IXEMS_FAST_MODE);
endmodule

module ixems_pad_output (inout PAD, input OUT);
    wire tie_high, tie_low;
    sky130_fd_io__top_gpiov2 _TECHMAP_REPLACE_ (.PAD(PAD), .OUT(OUT), .OE_N(1'b0), `IXEMS_FAST_MODE);
endmodule

module ixems_pad_input (inout PAD, output IN);
    wire tie_high, tie_low;
    sky130_fd_io__top_gpiov2 _TECHMAP_REPLACE_ (.PAD(PAD), .OUT(1'b0), .OE_N(1'b1), .IN(IN), `IXEMS_FAST_MODE);
endmodule
