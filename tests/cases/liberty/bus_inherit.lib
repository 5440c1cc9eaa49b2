library (buses) {
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";
  type (sel_bus) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
  cell (sel) {
    bus (SEL) {
      bus_type : sel_bus;
      direction : input;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      pin ("SEL[1]") {
        capacitance : 0.002;
      }
      pin ("SEL[0]") {
        related_power_pin : VCCHIB;
        capacitance : 0.003;
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VCCD;
      related_ground_pin : VSSD;
      function : "SEL[1]";
      max_capacitance : 0.5;
    }
  }
}
