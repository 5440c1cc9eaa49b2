library ("sky130_fd_io__top_gpiov2_ixems_cold") {
  /* Corner cold is extrapolated outside the models' validated range: -55 C lies below the models' limit of -40 C, so every table here is extrapolated */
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
  nom_temperature : -55;
  nom_voltage : 1.95;
  voltage_map (VCCD, 1.95);
  voltage_map (VCCHIB, 1.95);
  voltage_map (VDDIO, 3.6);
  voltage_map (VDDIO_Q, 3.6);
  voltage_map (VDDA, 3.6);
  voltage_map (VSWITCH, 3.6);
  voltage_map (VSSD, 0);
  voltage_map (VSSIO, 0);
  voltage_map (VSSIO_Q, 0);
  voltage_map (VSSA, 0);
  operating_conditions ("cold") {
    process : 1;
    temperature : -55;
    voltage : 1.95;
  }
  default_operating_conditions : "cold";
  output_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
    voh : 3.240;
    vol : 0.360;
    vomax : 3.780;
    vomin : -0.180;
  }
  output_voltage (GENERAL_CORE_VOLTAGE) {
    voh : 1.755;
    vol : 0.195;
    vomax : 2.047;
    vomin : -0.097;
  }
  input_voltage (GENERAL_IO_VDDIO_VOLTAGE) {
    vih : 2.700;
    vil : 0.900;
    vimax : 3.780;
    vimin : -0.180;
  }
  input_voltage (GENERAL_CORE_VOLTAGE) {
    vih : 1.365;
    vil : 0.585;
    vimax : 2.047;
    vimin : -0.097;
  }
  lu_table_template (delay_template_5x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.385, 0.76, 1.13, 1.5");
    index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
  }
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.755, 1.5");
    index_2 ("0.01, 14.46245");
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
    /* Corner cold is extrapolated outside the models' validated range: -55 C lies below the models' limit of -40 C, so every table here is extrapolated */
    /* netlist substitution: sky130_fd_io__top_gpiov2: X520 (sky130_fd_io__top_gpiov2/X520): sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 -> sky130_fd_pr__nfet_g5v0d10v5. The combined models bin this device only from W = 17.5 um, so ngspice stops with 'could not find a valid modelname' on the two devices of the gpiov2 input path (W = 5.4 um in the kit's schematic, 5.57 um as drawn, L = 0.6 um). The replacement has the same oxide and a continuous model, and the gates are tied off, so only junction capacitance and leakage on the input node change. */
    /* netlist substitution: sky130_fd_io__top_gpiov2: X1663 (sky130_fd_io__top_gpiov2/X1663): sky130_fd_pr__esd_nfet_g5v0d10v5 W=5.57 L=0.6 -> sky130_fd_pr__nfet_g5v0d10v5. The combined models bin this device only from W = 17.5 um, so ngspice stops with 'could not find a valid modelname' on the two devices of the gpiov2 input path (W = 5.4 um in the kit's schematic, 5.57 um as drawn, L = 0.6 um). The replacement has the same oxide and a continuous model, and the gates are tied off, so only junction capacitance and leakage on the input node change. */
    /* no kit table checked these tables: the kit ships no library at cold, and the kit median is judged at the corners that have one */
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
      capacitance : 0.03865434;
    }
    pin ("ANALOG_POL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
      capacitance : 0.02289749;
    }
    pin ("ANALOG_SEL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
      capacitance : 0.02540727;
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
        capacitance : 0.008062446;
      }
      pin ("DM[1]") {
        direction : input;
        related_power_pin : "VCCD";
        related_ground_pin : "VSSD";
        capacitance : 0.007186726;
      }
      pin ("DM[0]") {
        direction : input;
        related_power_pin : "VCCD";
        related_ground_pin : "VSSD";
        capacitance : 0.01079548;
      }
    }
    pin ("ENABLE_H") {
      direction : input;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      capacitance : 0.02263991;
    }
    pin ("ENABLE_INP_H") {
      direction : input;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      capacitance : 0.01205827;
    }
    pin ("ENABLE_VDDA_H") {
      direction : input;
      related_power_pin : "VDDA";
      related_ground_pin : "VSSA";
      capacitance : 0.04227619;
    }
    pin ("ENABLE_VDDIO") {
      direction : input;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
      capacitance : 0.06413464;
    }
    pin ("ENABLE_VSWITCH_H") {
      direction : input;
      related_power_pin : "VSWITCH";
      related_ground_pin : "VSSA";
      capacitance : 0.03402523;
    }
    pin ("HLD_H_N") {
      direction : input;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      capacitance : 0.007632624;
    }
    pin ("HLD_OVR") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
      capacitance : 0.008736831;
    }
    pin ("IB_MODE_SEL") {
      direction : input;
      related_power_pin : "VCCD";
      related_ground_pin : "VSSD";
      capacitance : 0.005802603;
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
      capacitance : 0.008164577;
    }
    pin ("OE_N") {
      direction : input;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
      capacitance : 0.02760428;
      max_transition : 1.5;
    }
    pin ("OUT") {
      direction : input;
      related_power_pin : "VCCHIB";
      related_ground_pin : "VSSD";
      capacitance : 0.04289873;
      max_transition : 1.5;
    }
    pin ("PAD") {
      direction : inout;
      related_power_pin : "VDDIO";
      related_ground_pin : "VSSIO";
      function : "(OUT)";
      three_state : "OE_N";
      is_pad : true;
      max_capacitance : 14.46245;
      input_voltage : GENERAL_IO_VDDIO_VOLTAGE;
      output_voltage : GENERAL_IO_VDDIO_VOLTAGE;
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_template_5x6) {
          index_1 ("0.01, 0.385, 0.76, 1.13, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("2.334742, 2.660513, 2.827724, 3.104602, 3.31234, 3.661136", \
            "2.421996, 2.750381, 2.921973, 3.19972, 3.407354, 3.759602", \
            "2.458072, 2.789699, 2.95898, 3.23678, 3.444892, 3.796281", \
            "2.480893, 2.811838, 2.980816, 3.258599, 3.466728, 3.817829", \
            "2.486765, 2.814275, 2.983993, 3.261725, 3.468693, 3.820287");
        }
        cell_fall (delay_template_5x6) {
          index_1 ("0.01, 0.385, 0.76, 1.13, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("2.549586, 2.753614, 2.90538, 3.220896, 3.502738, 4.020102", \
            "2.714207, 2.917807, 3.070201, 3.390361, 3.668903, 4.185444", \
            "2.880855, 3.084309, 3.236595, 3.556667, 3.83517, 4.352453", \
            "3.013194, 3.216728, 3.36908, 3.689294, 3.967868, 4.485016", \
            "3.137342, 3.340939, 3.493364, 3.81365, 4.092192, 4.609371");
        }
        rise_transition (delay_template_5x6) {
          index_1 ("0.01, 0.385, 0.76, 1.13, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("0.8938028, 0.9652927, 0.9867246, 0.9896494, 1.093494, 1.460939", \
            "0.9014338, 0.9721704, 0.9941645, 0.9944312, 1.096062, 1.462457", \
            "0.8993692, 0.9701829, 0.9919764, 0.9931912, 1.095806, 1.462352", \
            "0.8986221, 0.9697307, 0.991608, 0.9931273, 1.095464, 1.462116", \
            "0.896956, 0.9681264, 0.9906067, 0.9917866, 1.094729, 1.461917");
        }
        fall_transition (delay_template_5x6) {
          index_1 ("0.01, 0.385, 0.76, 1.13, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("0.6640682, 0.7325515, 0.802363, 1.053875, 1.339296, 1.908157", \
            "0.6636797, 0.7321975, 0.8023363, 1.054316, 1.339413, 1.907284", \
            "0.6635061, 0.7321198, 0.8023995, 1.054104, 1.339268, 1.906906", \
            "0.6635468, 0.7318699, 0.8019694, 1.05414, 1.339253, 1.906771", \
            "0.6635401, 0.7316218, 0.8015105, 1.054017, 1.339146, 1.90689");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_template_3x2) {
          index_1 ("0.01, 0.755, 1.5");
          index_2 ("0.01, 14.46245");
          values ("1.74213, 1.74213", \
            "1.864508, 1.864508", \
            "1.891484, 1.891484");
        }
        cell_fall (delay_template_3x2) {
          index_1 ("0.01, 0.755, 1.5");
          index_2 ("0.01, 14.46245");
          values ("1.807944, 1.807944", \
            "1.934066, 1.934066", \
            "1.963642, 1.963642");
        }
        rise_transition (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_template_5x6) {
          index_1 ("0.01, 0.3825, 0.755, 1.1275, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("2.378231, 2.712611, 2.881323, 3.158424, 3.365578, 3.715978", \
            "2.55782, 2.892189, 3.060912, 3.338023, 3.545178, 3.895585", \
            "2.725778, 3.060162, 3.229109, 3.506208, 3.713763, 4.064212", \
            "2.856515, 3.190916, 3.359613, 3.636703, 3.843852, 4.194245", \
            "2.976364, 3.31083, 3.479982, 3.756827, 3.964033, 4.314748");
        }
        cell_fall (delay_template_5x6) {
          index_1 ("0.01, 0.3825, 0.755, 1.1275, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("2.793146, 3.008318, 3.163749, 3.487429, 3.767553, 4.286202", \
            "2.971011, 3.186178, 3.341722, 3.665327, 3.945448, 4.464099", \
            "3.140263, 3.355443, 3.511119, 3.834939, 4.115049, 4.633696", \
            "3.269712, 3.484891, 3.640407, 3.964022, 4.244145, 4.762795", \
            "3.39026, 3.605451, 3.760866, 4.084529, 4.364652, 4.883302");
        }
        rise_transition (delay_template_5x6) {
          index_1 ("0.01, 0.3825, 0.755, 1.1275, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("0.9371589, 1.007571, 1.031624, 1.028062, 1.118661, 1.479535", \
            "0.9371628, 1.007581, 1.031632, 1.028071, 1.118671, 1.479541", \
            "0.9371562, 1.008168, 1.033026, 1.028418, 1.118407, 1.47984", \
            "0.9371619, 1.00756, 1.03162, 1.028058, 1.118652, 1.479531", \
            "0.9370777, 1.007353, 1.032798, 1.028376, 1.118457, 1.479544");
        }
        fall_transition (delay_template_5x6) {
          index_1 ("0.01, 0.3825, 0.755, 1.1275, 1.5");
          index_2 ("0.01, 1.177604, 2.345208, 5.374518, 8.403829, 14.46245");
          values ("0.7338709, 0.8099868, 0.8681917, 1.092096, 1.370324, 1.932593", \
            "0.7338004, 0.8098916, 0.867979, 1.091928, 1.370428, 1.932615", \
            "0.7348671, 0.8105157, 0.8685063, 1.092767, 1.370626, 1.932848", \
            "0.7338009, 0.8098981, 0.8680089, 1.09193, 1.370415, 1.932553", \
            "0.7338099, 0.8099265, 0.8681243, 1.09201, 1.370336, 1.932626");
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
      capacitance : 0.0184553;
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
      capacitance : 0.008415224;
    }
  }
}
