/* a cell on its own */
cell (inv) {
  area : 1.25;
}
