library (required_disable_without_fall) {
  delay_model : table_lookup;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.5");
    index_2 ("0.01, 14.46245");
  }
  cell (sky130_fd_io__top_gpiov2) {
    pin (OE_N) { direction : input; }
    pin (PAD) {
      direction : inout;
      three_state : "OE_N";
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_2x2) {
          values ("2.0, 2.1", \
                  "2.2, 2.3");
        }
        cell_fall (delay_2x2) {
          values ("2.0, 2.1", \
                  "2.2, 2.3");
        }
        rise_transition (delay_2x2) {
          values ("2.0, 2.1", \
                  "2.2, 2.3");
        }
        fall_transition (delay_2x2) {
          values ("2.0, 2.1", \
                  "2.2, 2.3");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW";
        cell_rise (delay_2x2) {
          values ("2.0, 2.1", \
                  "2.2, 2.3");
        }
      }
    }
  }
}
