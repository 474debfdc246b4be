library (bltol_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (grtap_1) {
    area : 7.2576;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}
