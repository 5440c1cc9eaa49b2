library ("sky130_fd_io__top_gpiov2_ixems_tt") {
  define (zstate_leak_threshold_pct, library, string);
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
  zstate_leak_threshold_pct : "0.1";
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
    /* netlist substitution: golden */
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
          values ("3.642463, 4.087676, 4.437257, 4.707828, 5.146758", \
            "3.842913, 4.288141, 4.635667, 4.910087, 5.369117", \
            "3.914114, 4.358051, 4.706474, 4.980672, 5.444763");
        }
        cell_fall (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("3.869073, 4.259477, 4.657237, 5.008017, 5.661151", \
            "4.247248, 4.637632, 5.031816, 5.383352, 6.037009", \
            "4.534925, 4.909797, 5.306521, 5.658071, 6.311963");
        }
        rise_transition (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("1.38728, 1.496455, 1.538316, 1.667509, 2.106145", \
            "1.383727, 1.490896, 1.531961, 1.658946, 2.086705", \
            "1.381467, 1.4877, 1.528683, 1.656228, 2.082131");
        }
        fall_transition (delay_template_3x5) {
          index_1 ("0.01, 0.76, 1.5");
          index_2 ("1.18, 3.46, 6.495, 9.53, 15.6");
          values ("1.078137, 1.260961, 1.583388, 1.947237, 2.708376", \
            "1.077879, 1.260683, 1.583041, 1.947017, 2.707808", \
            "1.077808, 1.260573, 1.583079, 1.946882, 2.707567");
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
