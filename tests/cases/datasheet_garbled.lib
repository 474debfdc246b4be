library (bltol_tt) {
  time_unit : "1ns";
  cell (grinv_2) {
    area : 18.144;
    pin (A) {
      direction : "input";
      capacitance : 0.00724158;
