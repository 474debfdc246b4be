library (char_lookup) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (char_inv) {
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ( \
          "1, 2, 4", \
          "3, 5, 9" \
          );
        }
      }
    }
  }
}
