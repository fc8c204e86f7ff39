library (small) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08");
    index_2 ("0.001, 0.003");
  }
  cell (crdl_xor2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_template) { values ("0.1, 0.11", "0.21, 0.22"); }
        cell_fall (delay_template) { values ("0.3, 0.31", "0.31, 0.32"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) { values ("0.4, 0.4", "0.41, 0.42"); }
      }
    }
  }
}
