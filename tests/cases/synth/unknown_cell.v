// The mapped gpio_loop with one cell that neither library holds

module gpio_loop(clock, data, flag);
  input clock;
  wire clock;
  inout data;
  wire data;
  output flag;
  wire flag;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire [3:0] _04_;
  wire [3:0] _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  wire _11_;
  wire _12_;
  wire _13_;
  wire _14_;
  wire _15_;
  wire captured;
  wire [3:0] count;
  wire drive;
  wire enable;
  wire flag_register;
  sky130_fd_sc_hd__clkinv_1 _16_ (
    .A(count[0]),
    .Y(_04_[0])
  );
  sky130_fd_sc_hd__clkinv_1 _17_ (
    .A(enable),
    .Y(_01_)
  );
  sky130_fd_sc_hd__nand2_3 _18_ (
    .A(count[0]),
    .B(count[1]),
    .Y(_02_)
  );
  sky130_fd_sc_hd__nand3_1 _19_ (
    .A(count[0]),
    .B(count[1]),
    .C(count[2]),
    .Y(_03_)
  );
  sky130_fd_sc_hd__xnor2_1 _20_ (
    .A(count[2]),
    .B(_02_),
    .Y(_05_[2])
  );
  sky130_fd_sc_hd__xnor2_1 _21_ (
    .A(count[3]),
    .B(_03_),
    .Y(_05_[3])
  );
  sky130_fd_sc_hd__xor2_1 _22_ (
    .A(count[2]),
    .B(captured),
    .X(_00_)
  );
  sky130_fd_sc_hd__xor2_1 _23_ (
    .A(count[0]),
    .B(count[1]),
    .X(_05_[1])
  );
  sky130_fd_sc_hd__conb_1 _24_ (
    .HI(_06_)
  );
  sky130_fd_sc_hd__conb_1 _25_ (
    .LO(_07_)
  );
  sky130_fd_sc_hd__dfxtp_1 captured_sky130_fd_sc_hd__dfxtp_1_Q (
    .CLK(_08_),
    .D(_09_),
    .Q(captured)
  );
  sky130_fd_io__top_gpiov2 clock_sky130_fd_io__top_gpiov2_PAD (
    .ANALOG_EN(_07_),
    .ANALOG_POL(_07_),
    .ANALOG_SEL(_07_),
    .DM({ _06_, _06_, _07_ }),
    .ENABLE_H(_10_),
    .ENABLE_INP_H(_11_),
    .ENABLE_VDDA_H(_10_),
    .ENABLE_VDDIO(_06_),
    .ENABLE_VSWITCH_H(_11_),
    .HLD_H_N(_10_),
    .HLD_OVR(_07_),
    .IB_MODE_SEL(_07_),
    .IN(_08_),
    .INP_DIS(_07_),
    .OE_N(_06_),
    .OUT(_07_),
    .PAD(clock),
    .SLOW(_07_),
    .TIE_HI_ESD(_10_),
    .TIE_LO_ESD(_11_),
    .VTRIP_SEL(_07_)
  );
  sky130_fd_sc_hd__dfxtp_1 count_sky130_fd_sc_hd__dfxtp_1_Q (
    .CLK(_08_),
    .D(_05_[3]),
    .Q(count[3])
  );
  sky130_fd_sc_hd__dfxtp_1 count_sky130_fd_sc_hd__dfxtp_1_Q_1 (
    .CLK(_08_),
    .D(_05_[1]),
    .Q(count[1])
  );
  sky130_fd_sc_hd__dfxtp_1 count_sky130_fd_sc_hd__dfxtp_1_Q_2 (
    .CLK(_08_),
    .D(_04_[0]),
    .Q(count[0])
  );
  sky130_fd_sc_hd__dfxtp_1 count_sky130_fd_sc_hd__dfxtp_1_Q_3 (
    .CLK(_08_),
    .D(_05_[2]),
    .Q(count[2])
  );
  sky130_fd_io__top_gpiov2 data_sky130_fd_io__top_gpiov2_PAD (
    .ANALOG_EN(_07_),
    .ANALOG_POL(_07_),
    .ANALOG_SEL(_07_),
    .DM({ _06_, _06_, _07_ }),
    .ENABLE_H(_14_),
    .ENABLE_INP_H(_15_),
    .ENABLE_VDDA_H(_14_),
    .ENABLE_VDDIO(_06_),
    .ENABLE_VSWITCH_H(_15_),
    .HLD_H_N(_14_),
    .HLD_OVR(_07_),
    .IB_MODE_SEL(_07_),
    .IN(_09_),
    .INP_DIS(_07_),
    .OE_N(_01_),
    .OUT(drive),
    .PAD(data),
    .SLOW(_07_),
    .TIE_HI_ESD(_14_),
    .TIE_LO_ESD(_15_),
    .VTRIP_SEL(_07_)
  );
  sky130_fd_sc_hd__dfxtp_1 drive_sky130_fd_sc_hd__dfxtp_1_Q (
    .CLK(_08_),
    .D(count[0]),
    .Q(drive)
  );
  sky130_fd_sc_hd__dfxtp_1 enable_sky130_fd_sc_hd__dfxtp_1_Q (
    .CLK(_08_),
    .D(count[3]),
    .Q(enable)
  );
  sky130_fd_sc_hd__dfxtp_1 flag_register_sky130_fd_sc_hd__dfxtp_1_Q (
    .CLK(_08_),
    .D(_00_),
    .Q(flag_register)
  );
  sky130_fd_io__top_gpiov2 flag_sky130_fd_io__top_gpiov2_PAD (
    .ANALOG_EN(_07_),
    .ANALOG_POL(_07_),
    .ANALOG_SEL(_07_),
    .DM({ _06_, _06_, _07_ }),
    .ENABLE_H(_12_),
    .ENABLE_INP_H(_13_),
    .ENABLE_VDDA_H(_12_),
    .ENABLE_VDDIO(_06_),
    .ENABLE_VSWITCH_H(_13_),
    .HLD_H_N(_12_),
    .HLD_OVR(_07_),
    .IB_MODE_SEL(_07_),
    .INP_DIS(_07_),
    .OE_N(_07_),
    .OUT(flag_register),
    .PAD(flag),
    .SLOW(_07_),
    .TIE_HI_ESD(_12_),
    .TIE_LO_ESD(_13_),
    .VTRIP_SEL(_07_)
  );
  assign _04_[3:1] = count[3:1];
  assign _05_[0] = _04_[0];
endmodule
