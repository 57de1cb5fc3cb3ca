library (open_lib) {
  cell (open_cell) {
    area : 1;
