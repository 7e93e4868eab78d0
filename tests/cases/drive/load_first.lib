library (drive_load_first) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (fp_delay_by_load) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.01, 0.3");
    index_2 ("0.1, 0.3, 0.5");
  }
  cell (fp_swapped_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        rise_transition (fp_delay_by_load) {
          values ( "0.041, 0.042, 0.043", "1.1, 1.3, 1.5" );
        }
        fall_transition (fp_delay_by_load) {
          values ( "0.031, 0.032, 0.033", "0.84, 1.04, 1.29" );
        }
      }
    }
  }
}
