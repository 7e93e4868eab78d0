/* a made-up stand-in for the kit's slow library { with a brace in its comment */
library (kit_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 1.263");
    index_2 ("0.001, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ( \
            "0.8, 2.0", \
            "1.2, 2.8" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ( \
            "0.6, 1.6", \
            "1.0, 2.4" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.3");
          values ( "0.01, 0.02", "0.01, 0.02" );
        }
      }
    }
  }
}
