library (linear) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : tt_025C_1v80 ;

  lu_table_template (load_only) {
    variable_1 : total_output_net_capacitance ;
    index_1 ("0, 0.1") ;
  }

  cell (cimeta_inv_2) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.005 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (load_only) { index_1 ("0, 0.1") ; values ("0.01, 0.21") ; }
        cell_fall (load_only) { index_1 ("0, 0.1") ; values ("0.005, 0.105") ; }
        rise_transition (scalar) { values ("0.02") ; }
        fall_transition (scalar) { values ("0.02") ; }
      }
    }
  }

  cell (cimeta_inv_4) {
    area : 1 ;
    pin (A) {
      direction : input ;
      capacitance : 0.009 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (load_only) { index_1 ("0, 0.1") ; values ("0.01, 0.11") ; }
        cell_fall (load_only) { index_1 ("0, 0.1") ; values ("0.005, 0.055") ; }
        rise_transition (scalar) { values ("0.02") ; }
        fall_transition (scalar) { values ("0.02") ; }
      }
    }
  }

  cell (cimeta_mux2_1) {
    area : 2 ;
    pin (A0) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (A1) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (S) {
      direction : input ;
      capacitance : 0.004 ;
    }
    pin (X) {
      direction : output ;
      function : "(A0&!S) | (A1&S)" ;
      max_capacitance : 0.02 ;
      timing () {
        related_pin : "A0" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.037") ; }
        cell_fall (scalar) { values ("0.041") ; }
        rise_transition (scalar) { values ("0.03") ; }
        fall_transition (scalar) { values ("0.03") ; }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : positive_unate ;
        cell_rise (scalar) { values ("0.037") ; }
        cell_fall (scalar) { values ("0.041") ; }
        rise_transition (scalar) { values ("0.03") ; }
        fall_transition (scalar) { values ("0.03") ; }
      }
      timing () {
        related_pin : "S" ;
        timing_sense : non_unate ;
        cell_rise (load_only) { index_1 ("0, 0.1") ; values ("0.05, 0.15") ; }
        cell_fall (load_only) { index_1 ("0, 0.1") ; values ("0.05, 0.1") ; }
        rise_transition (scalar) { values ("0.03") ; }
        fall_transition (scalar) { values ("0.03") ; }
      }
    }
  }
}
