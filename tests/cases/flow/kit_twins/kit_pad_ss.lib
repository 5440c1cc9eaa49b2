library (pads_ss) {
  delay_model : table_lookup;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1.0");
    index_2 ("1.173, 3.163, 11.163");
  }
  cell (pad) {
    pin (OUT) { direction : input; capacitance : 0.002; }
    pin (PAD) {
      direction : inout;
      capacitance : 1.163;
      function : "OUT";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ("2.038, 3.63, 10.03", \
                  "2.308, 3.9, 10.3");
        }
      }
    }
  }
}
