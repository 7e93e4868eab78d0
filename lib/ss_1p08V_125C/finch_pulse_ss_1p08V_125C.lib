library (finch_pulse_ss_1p08V_125C) {
  comment : "written by fplib from the characterisation logs of ss_1p08V_125C";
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
    cell_leakage_power : 1260.21;
    leakage_power () {
      value : 1312.84;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 917.56;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1425.47;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 911.412;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1530.37;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1169.33;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1677.63;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1137.05;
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
            "0.310988, 0.35513, 0.485923, 0.83092, 1.60338", \
            "0.325217, 0.369403, 0.500203, 0.844477, 1.61681", \
            "0.346549, 0.390734, 0.521537, 0.866313, 1.63902", \
            "0.385715, 0.429839, 0.560647, 0.905977, 1.67844", \
            "0.42222, 0.46639, 0.59721, 0.94242, 1.71488" \
          );
        }
        rise_transition (fp_delay) {
          values ( \
            "0.03098, 0.080081, 0.261754, 0.749873, 1.84767", \
            "0.030958, 0.080208, 0.261724, 0.749863, 1.84768", \
            "0.030925, 0.080221, 0.261714, 0.749849, 1.84776", \
            "0.030331, 0.080141, 0.261762, 0.74978, 1.8477", \
            "0.03077, 0.08025, 0.26171, 0.74978, 1.84769" \
          );
        }
        cell_fall (fp_delay) {
          values ( \
            "0.3206, 0.37754, 0.50104, 0.79744, 1.4579", \
            "0.33472, 0.39171, 0.5152, 0.81107, 1.4714", \
            "0.35527, 0.41228, 0.53579, 0.83243, 1.4929", \
            "0.39443, 0.45142, 0.57491, 0.87207, 1.5324", \
            "0.43264, 0.48962, 0.61312, 0.9099, 1.5703" \
          );
        }
        fall_transition (fp_delay) {
          values ( \
            "0.04972, 0.09088, 0.22611, 0.61314, 1.4978", \
            "0.04946, 0.09092, 0.22614, 0.61315, 1.4978", \
            "0.04929, 0.091, 0.22614, 0.61318, 1.4978", \
            "0.04973, 0.09107, 0.22615, 0.6132, 1.4979", \
            "0.0494, 0.09098, 0.22615, 0.6131, 1.4978" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (fp_energy) {
          values ( \
            "0.0239254, 0.0241375, 0.0243, 0.024515, 0.024249", \
            "0.0238815, 0.0240925, 0.0242556, 0.024321, 0.024221", \
            "0.0238316, 0.0240409, 0.0242031, 0.024163, 0.024185", \
            "0.0238371, 0.0240574, 0.0242199, 0.02439, 0.024363", \
            "0.0239415, 0.0241569, 0.0243195, 0.024384, 0.024415" \
          );
        }
        fall_power (fp_energy) {
          values ( \
            "0.0184329, 0.0185989, 0.0188065, 0.0189317, 0.0189633", \
            "0.0183771, 0.0185414, 0.0187483, 0.0188322, 0.018856", \
            "0.0183423, 0.0185124, 0.018716, 0.018766, 0.0188141", \
            "0.0183508, 0.0185164, 0.0187152, 0.0188289, 0.018852", \
            "0.018422, 0.0185795, 0.0187725, 0.0188744, 0.0189079" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00247647;
      rise_capacitance : 0.00247831;
      fall_capacitance : 0.00247463;
      max_transition : 0.3;
      min_period : 0.539133;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (fp_width) {
          values ( "0.16712, 0.233104, 0.380925" );
        }
        fall_constraint (fp_width) {
          values ( "0.32694, 0.328161, 0.360127" );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (fp_clock_energy) {
          values ( "0.00631616, 0.00625729, 0.0062012, 0.00611466, 0.0060029" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00918216, 0.00913898, 0.00912192, 0.00914328, 0.00923799" );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (fp_clock_energy) {
          values ( "0.00625912, 0.00619848, 0.0061379, 0.0060346, 0.00588819" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00923913, 0.00919758, 0.00918784, 0.00922599, 0.00935888" );
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00918216, 0.00913898, 0.00912192, 0.00914328, 0.00923799" );
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00923913, 0.00919758, 0.00918784, 0.00922599, 0.00935888" );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00363189;
      rise_capacitance : 0.00365346;
      fall_capacitance : 0.00361031;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "-0.0572774, -0.0956762, -0.171275", \
            "0.0538176, 0.0130073, -0.0683352", \
            "0.524642, 0.424003, 0.256662" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.044435, 0.00761998, -0.0690393", \
            "0.170072, 0.132644, 0.0543882", \
            "0.445999, 0.405236, 0.323528" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.563127, 0.591127, 0.671127", \
            "0.467719, 0.499719, 0.563719", \
            "0.273471, 0.285471, 0.361471" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.435935, 0.471935, 0.551935", \
            "0.321917, 0.345917, 0.421917", \
            "0.813693, 0.787972, 0.811806" \
          );
        }
      }
      internal_power () {
        rise_power (fp_data_energy) {
          values ( "0.00170998, 0.00158516, 0.0016708, 0.00187778, 0.00237922" );
        }
        fall_power (fp_data_energy) {
          values ( "0.00520095, 0.00499045, 0.00495941, 0.00501824, 0.00523567" );
        }
      }
    }
  }
}
