library (toy_block_lib) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  lu_table_template (constraint_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 100");
    index_2 ("20, 50, 200");
  }
  lu_table_template (constraint_3x2_swapped) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("20, 50, 200");
    index_2 ("10, 100");
  }
  cell (toy_inv_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (toy_buf_1) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 1;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (toy_fill_1) {
    area : 1;
  }
  cell (toy_crdl_1) {
    area : 4;
    pin (A) {
      direction : input;
    }
    pin (A_N) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (B_N) {
      direction : input;
    }
    pin (CK) {
      direction : input;
    }
    pin (EI) {
      direction : input;
    }
    pin (EO) {
      direction : output;
    }
    pin (X) {
      direction : output;
    }
    pin (X_N) {
      direction : output;
    }
  }
  /* In column 20 ps the rise table holds the greatest hold, in column 50 ps the fall table. */
  cell (toy_dff_1) {
    area : 6;
    pin (CLK) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x3) {
          values ("5, 8, 12", "1, 2, 3");
        }
        fall_constraint (constraint_2x3) {
          values ("4, 9, 11", "0, 1, 2");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x3) {
          values ("50, 80, 120", "10, 20, 30");
        }
        fall_constraint (constraint_2x3) {
          values ("40, 90, 110", "0, 10, 20");
        }
      }
    }
    pin (Q) {
      direction : output;
    }
    pin (Q_N) {
      direction : output;
    }
  }
  /* toy_dff_1's hold tables with the related pin's transition first. */
  cell (toy_dff_2) {
    area : 6;
    pin (CLK) {
      direction : input;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x2_swapped) {
          values ("5, 1", "8, 2", "12, 3");
        }
        fall_constraint (constraint_3x2_swapped) {
          values ("4, 0", "9, 1", "11, 2");
        }
      }
    }
    pin (Q) {
      direction : output;
    }
  }
}
