library (unclosed) {
  delay_model : table_lookup;
  cell (broken) {
    area : 1;
    pin (A) {
      direction : input;
    }
  /* the cell group is never closed */
}
