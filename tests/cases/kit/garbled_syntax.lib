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
    area 4.5;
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
          values ("20, 30, 60", "40, 50, 80");
        }
        cell_fall (delay_2x3) {
          values ("10, 15, 30", "20, 25, 40");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x3) {
          values ("10, 15, 30", "20, 25, 40");
        }
        cell_fall (delay_2x3) {
          values ("10, 15, 30", "20, 25, 40");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x3) {
          values ("2, 2, 2", "4, 4, 4");
        }
        fall_power (energy_2x3) {
          values ("6, 6, 6", "8, 8, 8");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (energy_2x3) {
          values ("1, 1, 1", "1, 1, 1");
        }
        fall_power (energy_2x3) {
          values ("1, 1, 1", "1, 1, 1");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (energy_2x3) {
          values ("3, 3, 3", "3, 3, 3");
        }
        fall_power (energy_2x3) {
          values ("3, 3, 3", "3, 3, 3");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x3) {
          values ("100, 100, 100", "100, 100, 100");
        }
        fall_power (energy_2x3) {
          values ("100, 100, 100", "100, 100, 100");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 2.5;
      rise_capacitance : 3;
      fall_capacitance : 2;
    }
    pin (B) {
      direction : input;
      capacitance : 5;
    }
  }
  cell (toy_ba) {
    area : 4.5;
    leakage_power () {
      value : 7;
      when : "!A&!B";
    }
    leakage_power () {
      value : 3;
      when : "A&B";
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          values ("10, 15, 30", "20, 25, 40");
        }
        cell_fall (delay_2x3) {
          values ("10, 15, 30", "20, 25, 40");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x3) {
          values ("10, 15, 30", "20, 25, 40");
        }
        cell_fall (delay_2x3) {
          values ("20, 30, 60", "40, 50, 80");
        }
      }
      internal_power () {
        related_pin : "A B";
        rise_power (energy_2x3) {
          values ("2, 2, 2", "4, 4, 4");
        }
        fall_power (energy_2x3) {
          values ("6, 6, 6", "8, 8, 8");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 3;
    }
    pin (B) {
      direction : input;
      capacitance : 5;
    }
  }
  cell (toy_swapped_axes) {
    area : 4.5;
    leakage_power () {
      value : 3;
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2_swapped) {
          values ("20, 40", "30, 50", "60, 80");
        }
        cell_fall (delay_3x2_swapped) {
          values ("10, 20", "15, 25", "30, 40");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x3) {
          values ("2, 2, 2", "4, 4, 4");
        }
        fall_power (energy_2x3) {
          values ("6, 6, 6", "8, 8, 8");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 3;
    }
  }
}
