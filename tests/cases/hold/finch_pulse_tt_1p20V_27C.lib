library (finch_pulse_tt_1p20V_27C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (fp_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3, 1.263");
    index_2 ("0.0186, 0.1, 0.3");
  }
  cell (fp_cpsff_1) {
    area : 45.36;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "-0.011, -0.012, -0.013", \
            "-0.021, -0.022, -0.023", \
            "-0.031, -0.032, -0.033" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.311, 0.312, 0.313", \
            "0.321, 0.322, 0.323", \
            "0.331, 0.332, 0.342258" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "-0.05, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.731, 0.732, 0.733" \
          );
        }
      }
    }
  }
}
