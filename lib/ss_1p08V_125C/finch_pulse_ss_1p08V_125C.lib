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
            "0.329613, 0.374416, 0.505341, 0.85024, 1.62275", \
            "0.343942, 0.388755, 0.519691, 0.863897, 1.63622", \
            "0.365355, 0.410163, 0.541101, 0.885773, 1.65841", \
            "0.404693, 0.449438, 0.580377, 0.925707, 1.69814", \
            "0.44126, 0.48605, 0.617, 0.96209, 1.73456" \
          );
        }
        rise_transition (fp_delay) {
          values ( \
            "0.031855, 0.080542, 0.261633, 0.749619, 1.84751", \
            "0.031653, 0.080628, 0.261595, 0.749661, 1.84748", \
            "0.031604, 0.080632, 0.261589, 0.749783, 1.84751", \
            "0.031517, 0.080496, 0.261651, 0.74975, 1.84753", \
            "0.03142, 0.08064, 0.2616, 0.74974, 1.84763" \
          );
        }
        cell_fall (fp_delay) {
          values ( \
            "0.34981, 0.40854, 0.53361, 0.8306, 1.4909", \
            "0.364, 0.42276, 0.54782, 0.84427, 1.5045", \
            "0.3846, 0.44337, 0.56843, 0.86563, 1.526", \
            "0.42372, 0.48244, 0.60746, 0.90517, 1.5655", \
            "0.46214, 0.52086, 0.64587, 0.9432, 1.6035" \
          );
        }
        fall_transition (fp_delay) {
          values ( \
            "0.05114, 0.09273, 0.22727, 0.61315, 1.4973", \
            "0.05086, 0.09273, 0.22723, 0.61311, 1.4973", \
            "0.05091, 0.09273, 0.22722, 0.61306, 1.4973", \
            "0.05126, 0.09286, 0.22727, 0.6131, 1.4972", \
            "0.05088, 0.09274, 0.22723, 0.6131, 1.4973" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (fp_energy) {
          values ( \
            "0.025591, 0.0257869, 0.0259507, 0.02605, 0.025844", \
            "0.0255365, 0.0257444, 0.025908, 0.026008, 0.026011", \
            "0.0254991, 0.0256981, 0.0258612, 0.025935, 0.025875", \
            "0.0255075, 0.0257132, 0.0258751, 0.02599, 0.026046", \
            "0.0256013, 0.0258096, 0.0259715, 0.025969, 0.025947" \
          );
        }
        fall_power (fp_energy) {
          values ( \
            "0.0195351, 0.019684, 0.0198888, 0.0200208, 0.0200544", \
            "0.0194844, 0.019631, 0.0198344, 0.0199229, 0.0199449", \
            "0.0194538, 0.0196049, 0.0198047, 0.0198523, 0.0199021", \
            "0.0194627, 0.0196087, 0.019802, 0.0199198, 0.0199469", \
            "0.0195297, 0.0196675, 0.0198538, 0.0199537, 0.0199886" \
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
      min_period : 0.567815;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (fp_width) {
          values ( "0.188114, 0.253426, 0.405421" );
        }
        fall_constraint (fp_width) {
          values ( "0.331962, 0.333099, 0.364756" );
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
            "-0.0570098, -0.0956508, -0.171512", \
            "0.0520831, 0.0111723, -0.0704793", \
            "0.509722, 0.40932, 0.246713" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.0407998, 0.00382189, -0.0735407", \
            "0.167453, 0.129824, 0.051008", \
            "0.449869, 0.40924, 0.326596" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.561961, 0.591961, 0.671961", \
            "0.469096, 0.501096, 0.567096", \
            "0.318354, 0.331694, 0.35675" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.419279, 0.459102, 0.535092", \
            "0.298907, 0.32765, 0.403252", \
            "0.808367, 0.787114, 0.812668" \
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
