/* Written-table test library
   Tables of a two-input cell in the form that zulu writes, with two side
   states on B and an ECSM set in every transition table. Every entry
   differs, and the numbers are chosen for the tests. */
library ("demo_written") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1.0, "pf");

  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }

  lu_table_template ("ecsm_3") {
    variable_1 : "normalized_voltage";
    index_1 ("1, 2, 3");
  }

  cell ("demo_nand") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.003, 0.004");
          values ("0.01, 0.02, 0.07", \
                  "0.03, 0.05, 0.11", \
                  "0.04, 0.13, 0.17");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.003, 0.004");
          values ("0.015, 0.025, 0.075", \
                  "0.035, 0.055, 0.115", \
                  "0.045, 0.135, 0.175");
          ecsm_waveform_set (ecsm_3) {
            index_1 ("0.2, 0.5, 0.8");
            values ("0.016, 0.01, 0.006", "0.030, 0.02, 0.014", "0.091, 0.07, 0.061", \
                    "0.038, 0.03, 0.025", "0.063, 0.05, 0.042", "0.137, 0.11, 0.098", \
                    "0.051, 0.04, 0.033", "0.149, 0.13, 0.119", "0.204, 0.17, 0.154");
          }
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        when : "!A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.003, 0.004");
          values ("0.2, 0.3, 0.4", "0.5, 0.6, 0.7", "0.8, 0.9, 1.0");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.003, 0.004");
          values ("0.25, 0.35, 0.45", "0.55, 0.65, 0.75", "0.85, 0.95, 1.05");
          ecsm_waveform_set (ecsm_3) {
            index_1 ("0.2, 0.5, 0.8");
            values ("0.11, 0.2, 0.31", "0.21, 0.3, 0.41", "0.31, 0.4, 0.51", \
                    "0.41, 0.5, 0.61", "0.51, 0.6, 0.71", "0.61, 0.7, 0.81", \
                    "0.71, 0.8, 0.91", "0.81, 0.9, 1.01", "0.91, 1.0, 1.11");
          }
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        when : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.003, 0.004");
          values ("1.2, 1.3, 1.4", "1.5, 1.6, 1.7", "1.8, 1.9, 2.0");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.02, 0.04");
          index_2 ("0.001, 0.003, 0.004");
          values ("1.25, 1.35, 1.45", "1.55, 1.65, 1.75", "1.85, 1.95, 2.05");
          ecsm_waveform_set (ecsm_3) {
            index_1 ("0.2, 0.5, 0.8");
            values ("1.11, 1.2, 1.31", "1.21, 1.3, 1.41", "1.31, 1.4, 1.51", \
                    "1.41, 1.5, 1.61", "1.51, 1.6, 1.71", "1.61, 1.7, 1.81", \
                    "1.71, 1.8, 1.91", "1.81, 1.9, 2.01", "1.91, 2.0, 2.11");
          }
        }
      }
    }
  }
}
