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
  lu_table_template (delay_template_7x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.26, 0.51, 0.76, 1, 1.25, 1.5");
    index_2 ("1.12721, 1.17888, 1.49751, 3.46242, 6.49174, 9.52106, 15.5797, 34.26087, 52.94205, 90.3044, 205.5075, 320.7107, 551.117");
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
      max_capacitance : 551.117;
      input_voltage : GENERAL_IO_VDDIO_VOLTAGE;
      output_voltage : GENERAL_IO_VDDIO_VOLTAGE;
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_template_7x13) {
          index_1 ("0.01, 0.26, 0.51, 0.76, 1, 1.25, 1.5");
          index_2 ("1.12721, 1.17888, 1.49751, 3.46242, 6.49174, 9.52106, 15.5797, 34.26087, 52.94205, 90.3044, 205.5075, 320.7107, 551.117");
          values ("3.626868, 3.6429, 3.729803, 4.09027, 4.43878, 4.713851, 5.17865, 6.456849, 7.722494, 10.24458, 17.7868, 25.0163, 38.82654", \
            "3.719451, 3.735283, 3.822183, 4.1815, 4.53285, 4.808472, 5.275789, 6.559179, 7.822557, 10.34376, 17.87592, 25.10243, 38.9258", \
            "3.776448, 3.789235, 3.879672, 4.238017, 4.588096, 4.863447, 5.330557, 6.615053, 7.880852, 10.39995, 17.93253, 25.15868, 38.98068", \
            "3.821221, 3.837176, 3.923381, 4.282871, 4.631695, 4.90701, 5.374055, 6.657052, 7.92468, 10.44055, 17.97416, 25.21436, 39.02501", \
            "3.849782, 3.865356, 3.952281, 4.308854, 4.659658, 4.93409, 5.401254, 6.68511, 7.950603, 10.46897, 18.01107, 25.22861, 39.05051", \
            "3.877543, 3.893135, 3.978766, 4.33638, 4.684989, 4.959947, 5.42666, 6.709336, 7.975329, 10.49389, 18.02608, 25.25294, 39.07679", \
            "3.894649, 3.910008, 3.996284, 4.353336, 4.703021, 4.978055, 5.444088, 6.727, 7.993539, 10.51119, 18.04436, 25.28278, 39.09319");
        }
        cell_fall (delay_template_7x13) {
          index_1 ("0.01, 0.26, 0.51, 0.76, 1, 1.25, 1.5");
          index_2 ("1.12721, 1.17888, 1.49751, 3.46242, 6.49174, 9.52106, 15.5797, 34.26087, 52.94205, 90.3044, 205.5075, 320.7107, 551.117");
          values ("3.8663, 3.879264, 3.940069, 4.260844, 4.65706, 5.008187, 5.663458, 7.389421, 8.571873, 10.28397, 13.99108, 16.98172, 22.38309", \
            "3.991104, 4.00178, 4.064939, 4.385797, 4.782275, 5.133384, 5.786256, 7.506985, 8.694241, 10.41385, 14.12544, 17.11478, 22.51099", \
            "4.10342, 4.114279, 4.177292, 4.495888, 4.893904, 5.244746, 5.897346, 7.618211, 8.808331, 10.52933, 14.24386, 17.23296, 22.63175", \
            "4.241536, 4.25224, 4.315378, 4.635873, 5.031805, 5.382582, 6.035193, 7.756307, 8.945889, 10.66623, 14.38069, 17.36905, 22.76919", \
            "4.337489, 4.348301, 4.411396, 4.731827, 5.127696, 5.478459, 6.131055, 7.852438, 9.041293, 10.76257, 14.4736, 17.46545, 22.8642", \
            "4.423233, 4.434085, 4.497062, 4.817588, 5.213471, 5.5643, 6.216991, 7.938816, 9.128156, 10.84967, 14.56357, 17.55245, 22.95129", \
            "4.516275, 4.526889, 4.589922, 4.91847, 5.306323, 5.657177, 6.309873, 8.032093, 9.221881, 10.94365, 14.65772, 17.64558, 23.04533");
        }
        rise_transition (delay_template_7x13) {
          index_1 ("0.01, 0.26, 0.51, 0.76, 1, 1.25, 1.5");
          index_2 ("1.12721, 1.17888, 1.49751, 3.46242, 6.49174, 9.52106, 15.5797, 34.26087, 52.94205, 90.3044, 205.5075, 320.7107, 551.117");
          values ("1.382071, 1.386568, 1.411527, 1.49377, 1.532999, 1.657816, 2.080364, 3.78967, 5.646162, 9.348893, 20.08014, 30.07977, 48.9646", \
            "1.376938, 1.381438, 1.405958, 1.485179, 1.523159, 1.651132, 2.076117, 3.789713, 5.647367, 9.347535, 20.07175, 30.06971, 48.96513", \
            "1.374954, 1.379663, 1.40364, 1.483626, 1.522098, 1.650682, 2.075863, 3.789553, 5.647202, 9.347911, 20.07211, 30.06972, 48.96428", \
            "1.373689, 1.378097, 1.40247, 1.481677, 1.521407, 1.649969, 2.076053, 3.789504, 5.647158, 9.347316, 20.07184, 30.08044, 48.96547", \
            "1.372073, 1.376568, 1.400747, 1.480739, 1.519977, 1.649509, 2.07548, 3.789504, 5.647103, 9.347235, 20.07976, 30.06974, 48.9643", \
            "1.370917, 1.375439, 1.399941, 1.479376, 1.519687, 1.649282, 2.075718, 3.789403, 5.646813, 9.347814, 20.07199, 30.07036, 48.96491", \
            "1.370323, 1.374571, 1.398925, 1.478662, 1.518488, 1.64852, 2.075088, 3.789257, 5.646912, 9.346958, 20.07209, 30.07994, 48.96494");
        }
        fall_transition (delay_template_7x13) {
          index_1 ("0.01, 0.26, 0.51, 0.76, 1, 1.25, 1.5");
          index_2 ("1.12721, 1.17888, 1.49751, 3.46242, 6.49174, 9.52106, 15.5797, 34.26087, 52.94205, 90.3044, 205.5075, 320.7107, 551.117");
          values ("1.073517, 1.077859, 1.102364, 1.261012, 1.582794, 1.945838, 2.7054, 4.048202, 4.718468, 5.701634, 8.527153, 11.44488, 17.7149", \
            "1.073505, 1.077789, 1.102392, 1.260921, 1.582661, 1.945746, 2.704044, 4.038456, 4.709288, 5.698089, 8.527334, 11.44437, 17.71501", \
            "1.073788, 1.077689, 1.10305, 1.260623, 1.582736, 1.946157, 2.703896, 4.03746, 4.707552, 5.696958, 8.526876, 11.44401, 17.71464", \
            "1.073607, 1.077773, 1.10256, 1.260812, 1.582555, 1.945738, 2.703713, 4.036908, 4.70661, 5.695988, 8.526078, 11.44377, 17.71453", \
            "1.073809, 1.077752, 1.103005, 1.26057, 1.582559, 1.946045, 2.703604, 4.03636, 4.705675, 5.694926, 8.524177, 11.44325, 17.7143", \
            "1.073744, 1.077681, 1.102951, 1.260543, 1.582596, 1.946024, 2.703451, 4.035705, 4.704587, 5.693881, 8.524537, 11.44279, 17.71448", \
            "1.073238, 1.077665, 1.102262, 1.260652, 1.582554, 1.945673, 2.703234, 4.035248, 4.70379, 5.693034, 8.523892, 11.44252, 17.71424");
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
