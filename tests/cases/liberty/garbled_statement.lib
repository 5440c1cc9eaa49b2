library (garbled) {
  delay_model : table_lookup;
  cell (broken) {
    pin (A) {
      direction input;
    }
  }
}
