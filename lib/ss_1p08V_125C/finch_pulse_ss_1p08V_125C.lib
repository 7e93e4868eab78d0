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
    cell_leakage_power : 1260.2;
    leakage_power () {
      value : 1312.82;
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
      value : 1530.35;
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
            "0.329613, 0.374416, 0.505341, 0.84978, 1.62275", \
            "0.343942, 0.388755, 0.519691, 0.864227, 1.63622", \
            "0.365355, 0.410163, 0.541101, 0.885693, 1.65841", \
            "0.404693, 0.449438, 0.580377, 0.925027, 1.69814", \
            "0.44126, 0.48605, 0.617, 0.96163, 1.73456" \
          );
        }
        rise_transition (fp_delay) {
          values ( \
            "0.031855, 0.080542, 0.261633, 0.749646, 1.84751", \
            "0.031653, 0.080628, 0.261595, 0.749671, 1.84748", \
            "0.031604, 0.080632, 0.261589, 0.749693, 1.84751", \
            "0.031517, 0.080496, 0.261651, 0.74967, 1.84753", \
            "0.03142, 0.08064, 0.2616, 0.74966, 1.84763" \
          );
        }
        cell_fall (fp_delay) {
          values ( \
            "0.34981, 0.40854, 0.53361, 0.8307, 1.4909", \
            "0.364, 0.42276, 0.54782, 0.84497, 1.5045", \
            "0.3846, 0.44337, 0.56843, 0.86583, 1.526", \
            "0.42372, 0.48244, 0.60746, 0.90487, 1.5655", \
            "0.46214, 0.52086, 0.64587, 0.9432, 1.6035" \
          );
        }
        fall_transition (fp_delay) {
          values ( \
            "0.05114, 0.09273, 0.22727, 0.61301, 1.4973", \
            "0.05086, 0.09273, 0.22723, 0.61299, 1.4973", \
            "0.05091, 0.09273, 0.22722, 0.61299, 1.4973", \
            "0.05126, 0.09286, 0.22727, 0.613, 1.4972", \
            "0.05088, 0.09274, 0.22723, 0.613, 1.4973" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (fp_energy) {
          values ( \
            "0.025591, 0.0257869, 0.0259507, 0.026016, 0.025844", \
            "0.0255365, 0.0257444, 0.025908, 0.02597, 0.026011", \
            "0.0254991, 0.0256981, 0.0258612, 0.025919, 0.025875", \
            "0.0255075, 0.0257132, 0.0258751, 0.025941, 0.026046", \
            "0.0256013, 0.0258096, 0.0259715, 0.026027, 0.025947" \
          );
        }
        fall_power (fp_energy) {
          values ( \
            "0.0195351, 0.019684, 0.0198888, 0.0199853, 0.0200544", \
            "0.0194844, 0.019631, 0.0198344, 0.0199263, 0.0199449", \
            "0.0194538, 0.0196049, 0.0198047, 0.0198975, 0.0199021", \
            "0.0194627, 0.0196087, 0.019802, 0.0198985, 0.0199469", \
            "0.0195297, 0.0196675, 0.0198538, 0.0199407, 0.0199886" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00251237;
      rise_capacitance : 0.0025127;
      fall_capacitance : 0.00251205;
      max_transition : 0.3;
      min_period : 0.569815;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (fp_width) {
          values ( "0.187468, 0.252961, 0.40546" );
        }
        fall_constraint (fp_width) {
          values ( "0.331303, 0.333746, 0.365142" );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (fp_clock_energy) {
          values ( "0.00640905, 0.00635385, 0.00630038, 0.00621576, 0.0061043" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00944416, 0.00940617, 0.00938794, 0.0094052, 0.0094969" );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (fp_clock_energy) {
          values ( "0.00632401, 0.00626616, 0.00620632, 0.00609923, 0.00594545" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00951778, 0.00948113, 0.00946902, 0.00950961, 0.00964689" );
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00944416, 0.00940617, 0.00938794, 0.0094052, 0.0094969" );
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.00951778, 0.00948113, 0.00946902, 0.00950961, 0.00964689" );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00353327;
      rise_capacitance : 0.00355538;
      fall_capacitance : 0.00351116;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "-0.0569326, -0.0953239, -0.172782", \
            "0.0529007, 0.0114045, -0.0702302", \
            "0.488733, 0.409904, 0.244714" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.0411413, 0.00419368, -0.0760617", \
            "0.16873, 0.130073, 0.0515556", \
            "0.450008, 0.40997, 0.327056" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.566181, 0.598181, 0.662181", \
            "0.474433, 0.505252, 0.568252", \
            "0.316978, 0.331406, 0.359928" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.418632, 0.460136, 0.537549", \
            "0.290059, 0.321563, 0.40242", \
            "0.78538, 0.788677, 0.815424" \
          );
        }
      }
      internal_power () {
        rise_power (fp_data_energy) {
          values ( "0.00158821, 0.00152436, 0.00166895, 0.00190363, 0.0024233" );
        }
        fall_power (fp_data_energy) {
          values ( "0.00521132, 0.00502749, 0.00501066, 0.00507578, 0.00529736" );
        }
      }
    }
  }
}
