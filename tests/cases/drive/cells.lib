library (drive_cells) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (fp_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3, 0.5");
    index_2 ("0.01, 0.3");
  }
  cell (fp_good_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (fp_delay) {
          values ( "0.21, 0.91", "0.22, 0.92", "0.23, 0.93" );
        }
        rise_transition (fp_delay) {
          values ( \
            "0.041, 1.1", \
            "0.042, 1.3", \
            "0.043, 1.5" \
          );
        }
        fall_transition (fp_delay) {
          values ( \
            "0.031, 0.84", \
            "0.032, 1.04", \
            "0.033, 1.29" \
          );
        }
      }
    }
  }
  cell (fp_dual_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (fp_delay) {
          values ( "0.05, 1.01", "0.05, 1.21", "0.05, 1.41" );
        }
        fall_transition (fp_delay) {
          values ( "0.05, 0.81", "0.05, 1.01", "0.05, 1.21" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        rise_transition (fp_delay) {
          values ( "0.05, 1.02", "0.05, 1.22", "0.05, 1.42" );
        }
        fall_transition (fp_delay) {
          values ( "0.05, 0.82", "0.05, 1.02", "0.05, 1.22" );
        }
      }
    }
  }
  cell (fp_weak_2) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (fp_delay) {
          values ( "0.09, 3.1", "0.09, 3.3", "0.09, 3.5" );
        }
        fall_transition (fp_delay) {
          values ( "0.09, 2.1", "0.09, 2.3", "0.09, 2.5" );
        }
      }
    }
  }
}
