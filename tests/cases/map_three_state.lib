/* Test library of the three-state net check, with made-up tables */
library (map_three_state) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;

  lu_table_template (slew_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.02");
  }

  cell (gate_inv) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.0021; rise_capacitance : 0.0022; fall_capacitance : 0.0020; }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_load) { values ("0.030, 0.110", "0.060, 0.150"); }
        rise_transition (slew_load) { values ("0.020, 0.150", "0.070, 0.170"); }
        cell_fall (slew_load) { values ("0.020, 0.070", "0.040, 0.100"); }
        fall_transition (slew_load) { values ("0.015, 0.090", "0.050, 0.110"); }
      }
    }
  }

  cell (gate_buf) {
    area : 2;
    pin (A) { direction : input; capacitance : 0.0017; }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (slew_load) { values ("0.070, 0.130", "0.100, 0.170"); }
        rise_transition (slew_load) { values ("0.020, 0.120", "0.030, 0.130"); }
        cell_fall (slew_load) { values ("0.080, 0.140", "0.110, 0.180"); }
        fall_transition (slew_load) { values ("0.020, 0.080", "0.030, 0.090"); }
      }
    }
  }

  cell (gate_nand2) {
    area : 2;
    pin (A) { direction : input; capacitance : 0.0023; rise_capacitance : 0.0024; fall_capacitance : 0.0022; }
    pin (B) { direction : input; capacitance : 0.0024; }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      max_capacitance : 0.08;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (slew_load) { values ("0.040, 0.160", "0.070, 0.200"); }
        rise_transition (slew_load) { values ("0.030, 0.220", "0.080, 0.240"); }
        cell_fall (slew_load) { values ("0.030, 0.100", "0.060, 0.140"); }
        fall_transition (slew_load) { values ("0.020, 0.120", "0.060, 0.140"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (slew_load) { values ("0.045, 0.170", "0.075, 0.210"); }
        rise_transition (slew_load) { values ("0.030, 0.230", "0.080, 0.250"); }
        cell_fall (slew_load) { values ("0.035, 0.110", "0.065, 0.150"); }
        fall_transition (slew_load) { values ("0.020, 0.130", "0.060, 0.150"); }
      }
    }
  }

  cell (sky130_fd_sc_hd__ebufn_2) {
    area : 11;
    pin (A) { direction : input; capacitance : 0.0019; rise_capacitance : 0.0020; fall_capacitance : 0.0018; }
    pin (TE_B) { direction : input; capacitance : 0.0042; }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0026;
      max_capacitance : 0.12;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (slew_load) { values ("0.090, 0.140", "0.110, 0.170"); }
        rise_transition (slew_load) { values ("0.030, 0.090", "0.040, 0.100"); }
        cell_fall (slew_load) { values ("0.100, 0.150", "0.130, 0.190"); }
        fall_transition (slew_load) { values ("0.020, 0.060", "0.030, 0.070"); }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (slew_load) { values ("0.120, 0.170", "0.150, 0.210"); }
        rise_transition (slew_load) { values ("0.030, 0.090", "0.040, 0.100"); }
        cell_fall (slew_load) { values ("0.080, 0.130", "0.100, 0.160"); }
        fall_transition (slew_load) { values ("0.020, 0.060", "0.030, 0.070"); }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (slew_load) { values ("0.060, 0.065", "0.090, 0.095"); }
        cell_fall (slew_load) { values ("0.050, 0.055", "0.080, 0.085"); }
        rise_transition (slew_load) { values ("0.010, 0.010", "0.010, 0.010"); }
        fall_transition (slew_load) { values ("0.010, 0.010", "0.010, 0.010"); }
      }
    }
  }
}
