library (finch_pulse_tt_1p20V_27C) {
  comment : "written by fplib from the characterisation logs of tt_1p20V_27C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_fanout_load : 1;
  default_max_transition : 0.3;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_27C;
  lu_table_template (fp_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3");
    index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
  }
  power_lut_template (fp_energy) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3");
    index_2 ("0.001, 0.01, 0.04, 0.12, 0.3");
  }
  power_lut_template (fp_clock_energy) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.05, 0.1, 0.2, 0.3");
  }
  power_lut_template (fp_data_energy) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.1, 0.3, 0.6, 1.263");
  }
  lu_table_template (fp_constraint) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3, 1.263");
    index_2 ("0.0186, 0.1, 0.3");
  }
  lu_table_template (fp_width) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.1, 0.3");
  }
  cell (fp_cpsff_1) {
    area : 45.36;
    cell_leakage_power : 300.193;
    leakage_power () {
      value : 360.255;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 233.522;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 351.642;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 224.441;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 373.005;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 251.614;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 369.884;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 237.182;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (fp_delay) {
          values ( \
            "0.196614, 0.225044, 0.308298, 0.527688, 1.01931", \
            "0.210028, 0.238284, 0.321587, 0.541258, 1.03261", \
            "0.229041, 0.257292, 0.340617, 0.561042, 1.0528", \
            "0.262896, 0.291105, 0.374452, 0.595307, 1.08684", \
            "0.292189, 0.32067, 0.40395, 0.62408, 1.11568" \
          );
        }
        rise_transition (fp_delay) {
          values ( \
            "0.021304, 0.051825, 0.168426, 0.483003, 1.19014", \
            "0.021288, 0.051582, 0.168352, 0.482964, 1.19026", \
            "0.020391, 0.051883, 0.168408, 0.482927, 1.19019", \
            "0.020644, 0.051846, 0.168394, 0.482955, 1.19029", \
            "0.021085, 0.051918, 0.16842, 0.48301, 1.19014" \
          );
        }
        cell_fall (fp_delay) {
          values ( \
            "0.19997, 0.23553, 0.31104, 0.48882, 0.8841", \
            "0.21275, 0.24844, 0.32394, 0.50216, 0.8974", \
            "0.23127, 0.26689, 0.3424, 0.52102, 0.9165", \
            "0.26638, 0.30205, 0.37756, 0.55579, 0.9512", \
            "0.2978, 0.33344, 0.40903, 0.58749, 0.983" \
          );
        }
        fall_transition (fp_delay) {
          values ( \
            "0.03171, 0.05704, 0.1383, 0.37082, 0.9048", \
            "0.03111, 0.05681, 0.13817, 0.37084, 0.9048", \
            "0.03158, 0.0569, 0.13826, 0.37088, 0.9048", \
            "0.03128, 0.05685, 0.13824, 0.37085, 0.9049", \
            "0.03169, 0.05699, 0.13839, 0.37075, 0.905" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (fp_energy) {
          values ( \
            "0.0303038, 0.0305513, 0.0307696, 0.030595, 0.030118", \
            "0.0301845, 0.0304226, 0.0306366, 0.030635, 0.030755", \
            "0.0302489, 0.0304554, 0.030671, 0.031046, 0.031116", \
            "0.0304243, 0.0307288, 0.0309471, 0.030783, 0.030732", \
            "0.0307867, 0.0311217, 0.0313456, 0.031507, 0.031483" \
          );
        }
        fall_power (fp_energy) {
          values ( \
            "0.0230103, 0.0232007, 0.023458, 0.0235295, 0.0235878", \
            "0.0229219, 0.0231053, 0.0233607, 0.0235599, 0.0236082", \
            "0.0229474, 0.0231368, 0.0233744, 0.0235111, 0.023609", \
            "0.023129, 0.0232887, 0.0235219, 0.0235707, 0.0235425", \
            "0.0233814, 0.0235289, 0.0237536, 0.0239323, 0.0240423" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00254715;
      rise_capacitance : 0.00254537;
      fall_capacitance : 0.00254893;
      max_transition : 0.3;
      min_period : 0.37092;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (fp_width) {
          values ( "0.112932, 0.167596, 0.283899" );
        }
        fall_constraint (fp_width) {
          values ( "0.192339, 0.198621, 0.238077" );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (fp_clock_energy) {
          values ( "0.007795, 0.00770065, 0.00768151, 0.00767804, 0.00771375" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0113674, 0.0113193, 0.0112799, 0.0113157, 0.011386" );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (fp_clock_energy) {
          values ( "0.00773531, 0.00764176, 0.00762182, 0.00761658, 0.0076527" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0114327, 0.0113792, 0.0113334, 0.0113697, 0.0114418" );
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0113674, 0.0113193, 0.0112799, 0.0113157, 0.011386" );
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0114327, 0.0113792, 0.0113334, 0.0113697, 0.0114418" );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00367009;
      rise_capacitance : 0.00368547;
      fall_capacitance : 0.0036547;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "-0.0366462, -0.0710955, -0.130089", \
            "0.0599055, 0.0220373, -0.0415983", \
            "0.56103, 0.460051, 0.317251" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.025993, -0.00701464, -0.065091", \
            "0.137401, 0.102111, 0.0416027", \
            "0.33775, 0.29856, 0.230365" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.301563, 0.333562, 0.381562", \
            "0.229563, 0.257563, 0.301563", \
            "0.218178, 0.225167, 0.234236" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.25, 0.27, 0.318", \
            "0.21743, 0.24506, 0.289959", \
            "0.730239, 0.701011, 0.691189" \
          );
        }
      }
      internal_power () {
        rise_power (fp_data_energy) {
          values ( "0.00212641, 0.00206635, 0.00232944, 0.0028622, 0.00414204" );
        }
        fall_power (fp_data_energy) {
          values ( "0.0064024, 0.00619863, 0.00630573, 0.00656426, 0.0072849" );
        }
      }
    }
  }
}
