/* A made-up library in ps, fF and nW, so that a unit read wrongly shows as a factor of 1000. */
library (toy_lib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.0;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 50");
    index_2 ("1, 5, 21");
  }
  lu_table_template (delay_3x2_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 5, 21");
    index_2 ("10, 50");
  }
  power_lut_template (energy_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 50");
    index_2 ("1, 5, 21");
  }
  cell (toy_ab) {
    area : 4.5;
    leakage_power () {
      value : 3;
      when : "!A&!B";
    }
    leakage_power () {
      value : 7;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("20, 30, 60", "40, 