library (swapped) {
  delay_model : table_lookup;
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (swapped) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (load_first) {
          values ("1.0, 2.0", "1.5, 3.1");
        }
      }
    }
  }
}
