/* An inverter and a latch with 2 by 2 tables, for the tests of cimeta.compare. */
library (t_compare) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions (tt_025C_1v80) {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : tt_025C_1v80 ;

  cell (t_inv) {
    area : 3.75 ;
    cell_leakage_power : 3.25 ;
    leakage_power () {
      when : "!A" ;
      value : 2.375 ;
    }
    leakage_power () {
      when : "A" ;
      value : 4.125 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.00213 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.01 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0502, 0.4017", \
                  "0.6033, 0.9041") ;
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0611, 0.3129", \
                  "0.6047, 0.8053") ;
        }
        rise_transition (delay_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0315, 0.2119", \
                  "0.4031, 0.7043") ;
        }
        fall_transition (delay_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0287, 0.1931", \
                  "0.3877, 0.6989") ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.0104, 0.0121", \
                  "0.0137, 0.0153") ;
        }
        fall_power (energy_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("-0.0043, 0.0089", \
                  "0.0095, 0.0112") ;
        }
      }
    }
  }

  cell (t_latch) {
    area : 20.25 ;
    cell_leakage_power : 0.875 ;
    leakage_power () {
      when : "!D&GATE&!Q" ;
      value : 0.625 ;
    }
    leakage_power () {
      when : "D&!GATE&!Q" ;
      value : 1.125 ;
    }
    latch (IQ, IQ_N) {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.00187 ;
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.01, 1") ;
          values ("0.1023, 0.2017", \
                  "0.0511, 0.1508") ;
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.01, 1") ;
          values ("0.0732, 0.1619", \
                  "0.0125, 0.0961") ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint (constraint_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.01, 1") ;
          values ("-0.0045, -0.0607", \
                  "0.0855, 0.0296") ;
        }
        fall_constraint (constraint_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.01, 1") ;
          values ("-0.0691, -0.1593", \
                  "-0.0016, -0.0918") ;
        }
      }
    }
    pin (GATE) {
      direction : input ;
      clock : true ;
      capacitance : 0.00191 ;
      timing () {
        related_pin : "GATE" ;
        timing_type : min_pulse_width ;
        rise_constraint (constraint_template_2) {
          index_1 ("0.01, 1") ;
          values ("0.0941, 0.8606") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.01 ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.1639, 0.2631", \
                  "0.5662, 0.6703") ;
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.01, 1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.1421, 0.2216", \
                  "0.5278, 0.6194") ;
        }
      }
    }
  }
}
