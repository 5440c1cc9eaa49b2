library (sky130_fd_io__top_gpiov2_garbled) {
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) { direction : inout
