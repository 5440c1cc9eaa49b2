library ("sky130_fd_io__top_gpiov2_ixems_ss") {
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  resistance_unit : "1ohm";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map (VCCD, 1.6);
  voltage_map (VCCHIB, 1.6);
  voltage_map (VDDIO, 3);
  voltage_map (VDDIO_Q, 3);
  voltage_map (VDDA, 3);
  voltage_map (VSWITCH, 3);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSSA, 0);
  operating_conditions ("ss") {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : "ss";
  output_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
    voh : 2.700;
    vol : 0.300;
    vomax : 3.150;
    vomin : -0.150;
  }
  output_voltage (GENERAL_CORE_VOLTAGE) {
    voh : 1.440;
    vol : 0.160;
    vomax : 1.680;
    vomin : -0.080;
  }
  input_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
    vih : 2.250;
    vil : 0.750;
    vimax : 3.150;
    vimin : -0.150;
  }
  input_voltage (GENERAL_CORE_VOLTAGE) {
    vih : 1.120;
    vil : 0.480;
    vimax : 1.680;
    vimin : -0.080;
  }
  lu_table_template (delay_template_2x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
  }
  type (sky130_fd_io__top_gpiov2_dm_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 3;
    bit_from : 2;
    bit_to : 0;
    downto : true;
  }
  cell ("sky130_fd_io__top_gpiov2") {
    /* netlist substitution: sky130_fd_io__top_gpiov2: X520 (sky130_fd_io__top_gpiov2/X520): sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 -> sky130_fd_pr__nfet_g5v0d10v5. The combined models bin this device only from W = 17.5 um, so ngspice stops with 'could not find a valid modelname' on the two devices of the gpiov2 input path (W = 5.4 um in the kit's schematic, 5.57 um as drawn, L = 0.6 um). The replacement has the same oxide and a continuous model, and the gates are tied off, so only junction capacitance and leakage on the input node change. */
    /* netlist substitution: sky130_fd_io__top_gpiov2: X1663 (sky130_fd_io__top_gpiov2/X1663): sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 -> sky130_fd_pr__nfet_g5v0d10v5. The combined models bin this device only from W = 17.5 um, so ngspice stops with 'could not find a valid modelname' on the two devices of the gpiov2 input path (W = 5.4 um in the kit's schematic, 5.57 um as drawn, L = 0.6 um). The replacement has the same oxide and a continuous model, and the gates are tied off, so only junction capacitance and leakage on the input node change. */
    area : 16000;
    pad_cell : true;
    dont_use : true;
    dont_touch : true;
    pg_pin ("VCCD") {
      pg_type : primary_power;
      voltage_name : "VCCD";
    }
    pg_pin ("VCCHIB") {
      pg_type : primary_power;
      voltage_name : "VCCHIB";
    }
    pg_pin ("VDDIO") {
      pg_type : primary_power;
      voltage_name : "VDDIO";
    }
    pg_pin ("VDDIO_Q") {
      pg_type : primary_power;
      voltage_name : "VDDIO_Q";
    }
    pg_pin ("VDDA") {
      pg_type : primary_power;
      voltage_name : "VDDA";
    }
    pg_pin ("VSWITCH") {
      pg_type : primary_power;
      voltage_name : "VSWITCH";
    }
    pg_pin ("VSSD") {
      pg_type : primary_ground;
      voltage_name : "VSSD";
    }
    pg_pin ("VSSIO") {
      pg_type : primary_ground;
      voltage_name : "VSSIO";
    }
    pg_pin ("VSSIO_Q") {
      pg_type : primary_ground;
      voltage_name : "VSSIO_Q";
    }
    pg_pin ("VSSA") {
      pg_type : primary_ground;
      voltage_name : "VSSA";
    }
    pin ("AMUXBUS_A") {
      direction : inout;
      related_power_pin : "VDDA";
      related_ground_pin : "VSSA";
    }
    pin ("AMUXBUS_B") {
      direction : inout;
      related_power_pin : "VDDA";
      related_ground_pin : "VSSA";
    }
    pin ("ANALOG_EN") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    bus (DM) {
      bus_type : sky130_fd_io__top_gpiov2_dm_bus;
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
      pin ("DM[2]") {
        direction : input;
        related_power_pin : "VCCD";
        related_ground_pin : "VSSD";
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : "VCCD";
        related_ground_pin : "VSSD";
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : "VCCD";
        related_ground_pin : "VSSD";
      }
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : "VDDA";
      related_ground_pin : "VSSA";
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : "VSWITCH";
      related_ground_pin : "VSSA";
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    pin ("IN") {
      direction : output;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
      function : "(PAD&!INP_DIS)";
    }
    pin ("IN_H") {
      direction : output;
      related_power_pin : "VDDIO_Q";
      related_ground_pin : "VSSD";
      function : "(PAD&!INP_DIS)";
    }
    pin ("INP_DIS") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
      max_transition : 1.5;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      function : "(OUT)";
      three_state : "OE_N";
      is_pad : true;
      max_capacitance : 15.6;
      input_voltage : GENERAL_IO_VDDIO_VOLTAGE;
      output_voltage : GENERAL_IO_VDDIO_VOLTAGE;
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_template_2x5) {
          index_1 ("0.01, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("4.914763, 5.648783, 6.171254, 6.552384, 7.193787", \
            "5.353004, 6.060583, 6.57302, 6.958064, 7.595031");
        }
        cell_fall (delay_template_2x5) {
          index_1 ("0.01, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("5.405927, 5.940218, 6.474938, 6.941532, 7.800171", \
            "6.156493, 6.690235, 7.224791, 7.691192, 8.549735");
        }
        rise_transition (delay_template_2x5) {
          index_1 ("0.01, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("1.947675, 2.19203, 2.310437, 2.404823, 2.846504", \
            "1.8984, 2.130471, 2.240927, 2.355925, 2.821589");
        }
        fall_transition (delay_template_2x5) {
          index_1 ("0.01, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("1.516398, 1.769158, 2.17255, 2.64119, 3.649294", \
            "1.515983, 1.768715, 2.172178, 2.640903, 3.647967");
        }
      }
    }
    pin ("PAD_A_ESD_0_H") {
      direction : inout;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
    }
    pin ("PAD_A_ESD_1_H") {
      direction : inout;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
    }
    pin ("PAD_A_NOESD_H") {
      direction : inout;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
    }
    pin ("SLOW") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
    pin ("TIE_HI_ESD") {
      direction : output;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      function : "1";
    }
    pin ("TIE_LO_ESD") {
      direction : output;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      function : "0";
    }
    pin ("VTRIP_SEL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
    }
  }
}
