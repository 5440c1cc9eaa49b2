library ("sky130_fd_io__top_gpiov2_ixems_tt") {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VCCD, 1.8);
  voltage_map (VCCHIB, 1.8);
  voltage_map (VDDIO, 3.3);
  voltage_map (VDDIO_Q, 3.3);
  voltage_map (VDDA, 3.3);
  voltage_map (VSWITCH, 3.3);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSSA, 0);
  operating_conditions ("tt") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt";
  output_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
    voh : 2.970;
    vol : 0.330;
    vomax : 3.465;
    vomin : -0.165;
  }
  output_voltage (GENERAL_CORE_VOLTAGE) {
    voh : 1.620;
    vol : 0.180;
    vomax : 1.890;
    vomin : -0.090;
  }
  input_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
    vih : 2.475;
    vil : 0.825;
    vimax : 3.465;
    vimin : -0.165;
  }
  input_voltage (GENERAL_CORE_VOLTAGE) {
    vih : 1.260;
    vil : 0.540;
    vimax : 1.890;
    vimin : -0.090;
  }
  lu_table_template (delay_template_3x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.76, 1.5");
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
        cell_rise (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("3.643246, 4.089928, 4.439102, 4.7146, 5.180108", \
            "3.836524, 4.281925, 4.63173, 4.907587, 5.375441", \
            "3.909718, 4.353002, 4.70297, 4.978543, 5.445405");
        }
        cell_fall (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("3.878963, 4.260496, 4.659905, 5.009188, 5.663088", \
            "4.252489, 4.635539, 5.032249, 5.383616, 6.037255", \
            "4.527138, 4.910197, 5.30676, 5.658195, 6.312029");
        }
        rise_transition (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("1.386664, 1.493714, 1.533067, 1.658304, 2.08198", \
            "1.379126, 1.482382, 1.52206, 1.650614, 2.077806", \
            "1.375252, 1.478637, 1.519006, 1.649334, 2.07693");
        }
        fall_transition (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("1.07795, 1.260789, 1.583198, 1.94692, 2.707787", \
            "1.077859, 1.260594, 1.582945, 1.946889, 2.70615", \
            "1.077764, 1.26048, 1.582938, 1.94675, 2.705746");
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
