/* A rising-edge flip-flop whose pins are named CK, DIN and QOUT, for the Liberty table reader */
library (libtables_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (case_dff_1) {
    area : 30.24;
    cell_leakage_power : 25.5;
    ff (IQ, IQN) {
      clocked_on : "CK";
      next_state : "DIN";
    }
    pin (QOUT) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
        }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0011, 0.0012, 0.0013", "0.0021, 0.0022, 0.0023", "0.0031, 0.0032, 0.0033");
        }
        fall_power (energy_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0041, 0.0042, 0.0043", "0.0051, 0.0052, 0.0053", "0.0061, 0.0062, 0.0063");
        }
      }
    }
    pin (CK) {
      direction : "input";
      clock : true;
      capacitance : 0.0021;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.061, 0.062, 0.063");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.5, 2.5");
          values ("0.071, 0.072, 0.073");
        }
      }
    }
    pin (DIN) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.0017;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.0186, 0.5, 2.5");
          values ("0.041, 0.042, 0.043", "0.051, 0.052, 0.053", "0.061, 0.062, 0.063");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.0186, 0.5, 2.5");
          values ("0.044, 0.045, 0.046", "0.054, 0.055, 0.056", "0.064, 0.065, 0.066");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.0186, 0.5, 2.5");
          values ("-0.011, -0.012, -0.013", "-0.021, -0.022, -0.023", "-0.031, -0.032, -0.033");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.5, 2.5");
          index_2 ("0.0186, 0.5, 2.5");
          values ("-0.014, -0.015, -0.016", "-0.024, -0.025, -0.026", "-0.034, -0.035, -0.036");
        }
      }
    }
  }
}
