library (garbled) {
  delay_model : table_lookup;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (broken) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.2, 1.0");
          values ("1.0, 2.0", \
                  "1.5, 3.1x9");
        }
      }
    }
  }
}
