library ("two_arcs") {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  operating_conditions ("typical") { process : 1; voltage : 1.8; temperature : 25; }
  lu_table_template ("del_3_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1("0.01, 0.1, 1.0");
    index_2("0.001, 0.01, 0.1");
  }
  cell ("twin") {
    area : 1.0;
    pin ("A") { direction : "input"; capacitance : 0.001; }
    pin ("B") { direction : "input"; capacitance : 0.001; }
    pin ("Y") {
      direction : "output";
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        when : "B";
        cell_rise ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 0.5, 6", "7, 8, 9"); }
        rise_transition ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
        cell_fall ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 0.2, 6", "7, 8, 9"); }
        fall_transition ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        when : "!B";
        cell_rise ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 0.3, 6", "7, 8, 9"); }
        rise_transition ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
        cell_fall ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 0.7, 6", "7, 8, 9"); }
        fall_transition ("del_3_3") { index_1("0.01, 0.1, 1.0"); index_2("0.001, 0.01, 0.1");
          values("1, 2, 3", "4, 5, 6", "7, 8, 9"); }
      }
    }
  }
  cell ("plain") {
    area : 1.0;
  }
}
