library (bltol_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_temperature : 125;
  nom_voltage : 1.08;
  input_voltage (levels_0_3p3) {
    vil : 0;
    vih : 3.3;
    vimin : 0;
    vimax : 3.3;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1");
    index_2 ("0.01, 0.03");
  }
  cell (rx3v_hv_1) {
    area : 237.686;
    cell_leakage_power : 600;
    leakage_power () {
      value : 720;
      when : "!PAD&!Y";
    }
    leakage_power () {
      value : 480;
      when : "PAD&Y";
    }
    pin (Y) {
      direction : "output";
      function : "PAD";
      min_capacitance : 0.01;
      max_capacitance : 0.03;
      timing () {
        related_pin : "PAD";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
          "0.9, 1.35", \
          "1.08, 1.53" \
          );
        }
        rise_transition (delay_2x2) {
          values ( \
          "0.15, 0.225", \
          "0.18, 0.255" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
          "0.7, 1.05", \
          "0.84, 1.19" \
          );
        }
        fall_transition (delay_2x2) {
          values ( \
          "0.11, 0.165", \
          "0.132, 0.187" \
          );
        }
      }
      internal_power () {
        related_pin : "PAD";
        rise_power (power_2x2) {
          values ( \
          "0.02, 0.03", \
          "0.024, 0.034" \
          );
        }
        fall_power (power_2x2) {
          values ( \
          "0.03, 0.045", \
          "0.036, 0.051" \
          );
        }
      }
    }
    pin (PAD) {
      direction : "input";
      input_voltage : levels_0_3p3;
      capacitance : 0.125;
      rise_capacitance : 0.125;
      fall_capacitance : 0.125;
    }
  }
}
