/* Liberty reader test library
   Written for the parser and header tests. The numbers are chosen for the
   tests and differ from those of the kit libraries. */
library ("demo_tt_030C_1v70") {
  define(sim_opt, timing, string);
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_operating_conditions : "demo_tt_030C_1v70";
  operating_conditions ("demo_tt_030C_1v70") {
    voltage : 1.7;
    process : 1.0;
    temperature : 30;
    tree_type : "balanced_tree";
  }
  nom_process : 1.0;
  nom_temperature : 30;
  nom_voltage : 1.7;
  input_threshold_pct_rise : 40;
  input_threshold_pct_fall : 60;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 30;
  slew_upper_threshold_pct_rise : 70;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;
  voltage_map ("VPWR", 1.7);
  voltage_map ("VGND", 0.0);

  lu_table_template ("delay_3x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.02, 0.06, 0.3");
    index_2 ("0.002, 0.02");
  }
  lu_table_template ("waveform_template") {
    variable_1 : "input_net_transition";
    variable_2 : "normalized_voltage";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.04, 0.1");
    index_2 ("0, 0.5, 1");
    values ("0.001, 0.006, 0.013", \
            "0.002, 0.025, 0.052", \
            "0.004, 0.061, 0.129");
  }

  cell ("demo_inv") {
    area : 2.5;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("delay_3x2") {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.011, 0.012", "0.021, 0.022", "0.031, 0.032");
        }
        rise_transition ("delay_3x2") {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.013, 0.014", "0.023, 0.024", "0.033, 0.034");
        }
        fall_transition ("scalar") {
          values ("0.0");
        }
      }
    }
  }

  cell ("demo_template_index") {
    area : 2.5;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_fall ("delay_3x2") {
          values ("0.011, 0.012", "0.021, 0.022", "0.031, 0.032");
        }
      }
    }
  }

  cell ("demo_split_index") {
    area : 5.0;
    pin ("A") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x2") {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.01");
          values ("0.011, 0.012", "0.021, 0.022", "0.031, 0.032");
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_fall ("delay_3x2") {
          index_1 ("0.01, 0.05, 0.2");
          index_2 ("0.001, 0.03");
          values ("0.011, 0.012", "0.021, 0.022", "0.031, 0.032");
        }
      }
    }
  }

  cell ("demo_tap") {
    area : 1.25;
  }
}
