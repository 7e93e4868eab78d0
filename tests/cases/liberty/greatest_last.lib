/* every constraint table has its greatest value last */
library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (fp_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.2");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (fp_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.3");
    index_2 ("0.02, 0.1");
  }
  lu_table_template (fp_width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.1, 0.3");
  }
  cell (t_dff) {
    area : 45.36;
    leakage_power () {
      value : 360.2;
      when : "!CLK&!D&!Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (fp_delay) {
          values ( \
            "0.061, 0.07, 0.15", \
            "0.075, 0.085, 0.17", \
            "0.09, 0.101, 0.19" \
          );
        }
        cell_fall (fp_delay) {
          values ( \
            "0.052, 0.06, 0.13", \
            "0.064, 0.072, 0.145", \
            "0.08, 0.089, 0.16" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      min_period : 0.34;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (fp_width) {
          values ( "0.09, 0.1, 0.11" );
        }
        fall_constraint (fp_width) {
          values ( "0.08, 0.087, 0.095" );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.031, 0.027", \
            "0.036, 0.044" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.052, 0.047", \
            "0.058, 0.061" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "-0.012, -0.018", \
            "-0.009, -0.005" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.004, 0.002", \
            "0.007, 0.011" \
          );
        }
      }
    }
  }
}
