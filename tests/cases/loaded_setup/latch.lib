library ("loaded_setup_case") {
  time_unit : "1ns" ;
  capacitive_load_unit (1, "pf") ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.14, 1.5") ;
    index_2 ("0.01, 0.14, 1.5") ;
  }
  cell ("umtess__cfglatch_1") {
    area : 5.4740 ;
    pin ("D") {
      direction : input ;
      capacitance : 0.0010 ;
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ("2.0, 2.1, 2.2", \
                  "2.3, 2.4, 2.5", \
                  "2.6, 2.7, 2.8") ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ("0.4, 2.1, 2.2", \
                  "2.3, 2.4, 2.5", \
                  "2.6, 2.7, 2.8") ;
        }
      }
    }
    pin ("GATE") {
      direction : input ;
      clock : true ;
      capacitance : 0.0010 ;
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.032 ;
    }
  }
}
