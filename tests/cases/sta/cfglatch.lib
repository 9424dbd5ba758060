/* Hand-made test case: the configuration latch in the structure of the characterised Liberty, with made-up numbers and 3 by 3 delay tables. */
library ("cfglatch_case") {
  technology ("cmos") ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, "pf") ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  operating_conditions ("tt_025C_1v80") {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
  }
  default_operating_conditions : "tt_025C_1v80" ;
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VPB", 1.8) ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VNB", 0) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 1.5 ;
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.14, 1.5") ;
    index_2 ("0.0005, 0.004, 0.032") ;
  }
  lu_table_template ("constraint_3x3") {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("0.01, 0.14, 1.5") ;
    index_2 ("0.01, 0.14, 1.5") ;
  }
  lu_table_template ("width_3") {
    variable_1 : related_pin_transition ;
    index_1 ("0.01, 0.14, 1.5") ;
  }

  cell ("umtess__cfglatch_1") {
    area : 8.7584 ;
    latch ("IQ", "IQN") {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pg_pin ("VGND") {
      pg_type : primary_ground ;
      voltage_name : "VGND" ;
    }
    pg_pin ("VNB") {
      pg_type : pwell ;
      voltage_name : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : nwell ;
      voltage_name : "VPB" ;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power ;
      voltage_name : "VPWR" ;
    }
    pin ("D") {
      direction : input ;
      capacitance : 0.0017 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "GATE" ;
        timing_type : setup_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "0.11, 0.135, 0.26", \
            "0.125, 0.15, 0.275", \
            "0.19, 0.215, 0.34" ) ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "0.095, 0.125, 0.24", \
            "0.11, 0.14, 0.255", \
            "0.175, 0.205, 0.32" ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_type : hold_falling ;
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "-0.07, -0.095, -0.2", \
            "-0.06, -0.085, -0.19", \
            "-0.01, -0.035, -0.14" ) ;
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.01, 0.14, 1.5") ;
          values ( \
            "-0.055, -0.085, -0.19", \
            "-0.045, -0.075, -0.18", \
            "-0.015, -0.04, -0.145" ) ;
        }
      }
    }
    pin ("GATE") {
      direction : input ;
      clock : true ;
      capacitance : 0.0025 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "GATE" ;
        timing_type : min_pulse_width ;
        rise_constraint ("width_3") {
          index_1 ("0.01, 0.14, 1.5") ;
          values ("0.18, 0.21, 0.52") ;
        }
      }
    }
    pin ("Q") {
      direction : output ;
      function : "IQ" ;
      max_capacitance : 0.032 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.18, 0.215, 0.33", \
            "0.205, 0.24, 0.355", \
            "0.33, 0.365, 0.48" ) ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.03, 0.07, 0.33", \
            "0.032, 0.072, 0.332", \
            "0.04, 0.08, 0.34" ) ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.16, 0.19, 0.29", \
            "0.185, 0.215, 0.315", \
            "0.3, 0.33, 0.43" ) ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.022, 0.05, 0.23", \
            "0.024, 0.052, 0.232", \
            "0.032, 0.06, 0.24" ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.2, 0.235, 0.35", \
            "0.22, 0.255, 0.37", \
            "0.31, 0.345, 0.46" ) ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.03, 0.07, 0.33", \
            "0.032, 0.072, 0.332", \
            "0.04, 0.08, 0.34" ) ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.175, 0.205, 0.305", \
            "0.195, 0.225, 0.325", \
            "0.285, 0.315, 0.415" ) ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.022, 0.05, 0.23", \
            "0.024, 0.052, 0.232", \
            "0.032, 0.06, 0.24" ) ;
        }
      }
    }
    pin ("Q_N") {
      direction : output ;
      function : "IQN" ;
      max_capacitance : 0.032 ;
      max_transition : 1.5 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.12, 0.15, 0.255", \
            "0.14, 0.17, 0.275", \
            "0.245, 0.275, 0.38" ) ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.034, 0.075, 0.34", \
            "0.036, 0.077, 0.342", \
            "0.044, 0.085, 0.35" ) ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.1, 0.125, 0.215", \
            "0.12, 0.145, 0.235", \
            "0.22, 0.245, 0.335" ) ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.024, 0.053, 0.235", \
            "0.026, 0.055, 0.237", \
            "0.034, 0.063, 0.245" ) ;
        }
      }
      timing () {
        related_pin : "GATE" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.14, 0.17, 0.275", \
            "0.16, 0.19, 0.295", \
            "0.245, 0.275, 0.38" ) ;
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.034, 0.075, 0.34", \
            "0.036, 0.077, 0.342", \
            "0.044, 0.085, 0.35" ) ;
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.115, 0.14, 0.23", \
            "0.135, 0.16, 0.25", \
            "0.22, 0.245, 0.335" ) ;
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.14, 1.5") ;
          index_2 ("0.0005, 0.004, 0.032") ;
          values ( \
            "0.024, 0.053, 0.235", \
            "0.026, 0.055, 0.237", \
            "0.034, 0.063, 0.245" ) ;
        }
      }
    }
  }
}
