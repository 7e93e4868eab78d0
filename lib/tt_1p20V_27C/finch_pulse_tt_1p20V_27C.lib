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
    cell_leakage_power : 300.191;
    leakage_power () {
      value : 360.249;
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
      value : 224.44;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 372.997;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 251.614;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 369.883;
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
            "0.208282, 0.237177, 0.320521, 0.539988, 1.03148", \
            "0.221699, 0.250529, 0.333883, 0.553449, 1.04488", \
            "0.240936, 0.269623, 0.353028, 0.573332, 1.06522", \
            "0.274815, 0.30353, 0.386921, 0.607487, 1.09912", \
            "0.30445, 0.33326, 0.41666, 0.63691, 1.12852" \
          );
        }
        rise_transition (fp_delay) {
          values ( \
            "0.021487, 0.052241, 0.168365, 0.482778, 1.19007", \
            "0.021944, 0.05204, 0.168341, 0.482872, 1.19012", \
            "0.021689, 0.051929, 0.168265, 0.4829, 1.19004", \
            "0.021807, 0.051924, 0.168274, 0.482886, 1.19003", \
            "0.020911, 0.05224, 0.16833, 0.48276, 1.19034" \
          );
        }
        cell_fall (fp_delay) {
          values ( \
            "0.21735, 0.25409, 0.33067, 0.50889, 0.9043", \
            "0.23029, 0.26704, 0.34361, 0.52196, 0.9172", \
            "0.24881, 0.28542, 0.362, 0.54089, 0.9363", \
            "0.28427, 0.32096, 0.39752, 0.576, 0.9714", \
            "0.3169, 0.35358, 0.43022, 0.60897, 1.0044" \
          );
        }
        fall_transition (fp_delay) {
          values ( \
            "0.03216, 0.05807, 0.13917, 0.37095, 0.9044", \
            "0.03233, 0.05788, 0.13902, 0.37085, 0.9044", \
            "0.03256, 0.05817, 0.13916, 0.37082, 0.9046", \
            "0.03247, 0.05799, 0.13911, 0.3708, 0.9046", \
            "0.03259, 0.05813, 0.13924, 0.37081, 0.9048" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (fp_energy) {
          values ( \
            "0.0323706, 0.0326423, 0.0328596, 0.033027, 0.032445", \
            "0.032301, 0.0325219, 0.0327372, 0.032604, 0.032612", \
            "0.0322901, 0.0325729, 0.0327903, 0.03283, 0.032918", \
            "0.0325631, 0.0327863, 0.0329961, 0.032739, 0.032571", \
            "0.032948, 0.0331664, 0.0333806, 0.033823, 0.033804" \
          );
        }
        fall_power (fp_energy) {
          values ( \
            "0.0243794, 0.0245421, 0.0247982, 0.0248674, 0.024917", \
            "0.0243051, 0.0244571, 0.0247024, 0.0248949, 0.0249398", \
            "0.0243491, 0.0244865, 0.0247155, 0.0248366, 0.0249352", \
            "0.0244764, 0.0246314, 0.024846, 0.0248649, 0.0248727", \
            "0.0247539, 0.0248782, 0.0250879, 0.0252616, 0.0254078" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00257943;
      rise_capacitance : 0.00257957;
      fall_capacitance : 0.00257929;
      max_transition : 0.3;
      min_period : 0.392542;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (fp_width) {
          values ( "0.121505, 0.179968, 0.303788" );
        }
        fall_constraint (fp_width) {
          values ( "0.195455, 0.201298, 0.241501" );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (fp_clock_energy) {
          values ( "0.00790239, 0.0078172, 0.00779338, 0.00778898, 0.00782742" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0117102, 0.0116593, 0.0116178, 0.0116474, 0.0117082" );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (fp_clock_energy) {
          values ( "0.00781609, 0.00772912, 0.00770575, 0.00770516, 0.00774086" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0117845, 0.0117251, 0.0116784, 0.0117094, 0.0117647" );
        }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0117102, 0.0116593, 0.0116178, 0.0116474, 0.0117082" );
        }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (scalar) {
          values ( "0" );
        }
        fall_power (fp_clock_energy) {
          values ( "0.0117845, 0.0117251, 0.0116784, 0.0117094, 0.0117647" );
        }
      }
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00357075;
      rise_capacitance : 0.00358605;
      fall_capacitance : 0.00355544;
      max_transition : 1.263;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "-0.0366771, -0.0713577, -0.130515", \
            "0.0577156, 0.020379, -0.0436618", \
            "0.549359, 0.449865, 0.308702" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.0236639, -0.00943337, -0.0695248", \
            "0.135944, 0.100742, 0.0380063", \
            "0.342153, 0.304382, 0.23349" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (fp_constraint) {
          values ( \
            "0.30625, 0.33825, 0.38425", \
            "0.23425, 0.26025, 0.30525", \
            "0.261464, 0.265881, 0.270805" \
          );
        }
        fall_constraint (fp_constraint) {
          values ( \
            "0.243666, 0.265847, 0.313847", \
            "0.219878, 0.246654, 0.29377", \
            "0.725381, 0.698047, 0.691262" \
          );
        }
      }
      internal_power () {
        rise_power (fp_data_energy) {
          values ( "0.00198549, 0.0020317, 0.00236018, 0.00291645, 0.00420824" );
        }
        fall_power (fp_data_energy) {
          values ( "0.00643146, 0.00626214, 0.00637965, 0.00664388, 0.00736647" );
        }
      }
    }
  }
}
