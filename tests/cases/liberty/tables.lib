library (tables) {
  delay_model : table_lookup;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (delay_1x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1");
    index_2 ("0.2, 1.0, 5.0");
  }
  lu_table_template (slew_only_3) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.5, 1.5");
  }
  cell (grid) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.2, 1.0, 5.0");
          values ("1.0, 2.0, 7.0", \
                  "1.5, 3.1, 8.6", \
                  "2.2, 4.9, 12.3");
        }
        cell_fall (delay_1x3) {
          values ("1.0, 2.0, 7.0");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.2");
          values ("1.0", "1.5", "2.2");
        }
        fall_transition (scalar) {
          values ("0.25");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!A";
        cell_rise (slew_only_3) {
          values ("0.4, 0.6, 1.1");
        }
      }
    }
  }
}
