library (both_edges) {
  cell (crdl_xor2_1) {
    pin (X) {
      direction : output;
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_template) { values ("0.1, 0.11", "0.21, 0.22"); }
        rise_transition (delay_template) { values ("0.05, 0.06", "0.07, 0.08"); }
        cell_fall (delay_template) { values ("0.3, 0.31", "0.31, 0.32"); }
        fall_transition (delay_template) { values ("0.02, 0.03", "0.04, 0.05"); }
      }
    }
  }
}
