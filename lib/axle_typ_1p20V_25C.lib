library (axle_typ_1p20V_25C) {
  comment : "Axle level-up shifters; figures from ngspice runs of the project";
  revision : "mos_tt VDD 1.2 V VDDL 0.6 V 25 C";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VDDL, 0.6);
  voltage_map (VSS, 0);
  operating_conditions (axle_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : axle_typ_1p20V_25C;
  lu_table_template (TIMING_DELAY_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (axle_lsup_1) {
    area : 61.6896;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 0.8);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 256.873;
    leakage_power () {
      value : 172.832;
      when : "!A";
    }
    leakage_power () {
      value : 256.873;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      power_down_function : "(!VDD + !VDDL + VSS)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.00343, 1.1031, 1.14869, 1.22034, 1.33929, 1.53744, 1.86764", \
            "1.05231, 1.15193, 1.19754, 1.26917, 1.38813, 1.58626, 1.91646", \
            "1.10105, 1.20065, 1.24625, 1.31789, 1.43684, 1.63497, 1.96517", \
            "1.19905, 1.29866, 1.34426, 1.4159, 1.53486, 1.73299, 2.06319", \
            "1.39546, 1.49506, 1.54066, 1.6123, 1.73125, 1.92938, 2.25959", \
            "1.78714, 1.88675, 1.93234, 2.00399, 2.12294, 2.32107, 2.65127", \
            "2.56764, 2.66729, 2.7129, 2.78454, 2.90349, 3.10162, 3.43182" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0516735, 0.127977, 0.181425, 0.277813, 0.4473, 0.734097, 1.21328", \
            "0.0516733, 0.127986, 0.181433, 0.277812, 0.447293, 0.734096, 1.21328", \
            "0.0516654, 0.127977, 0.18143, 0.277811, 0.447297, 0.734095, 1.21328", \
            "0.0516359, 0.127987, 0.181429, 0.277809, 0.447292, 0.734095, 1.21328", \
            "0.0516493, 0.127958, 0.181421, 0.277807, 0.447295, 0.734094, 1.21327", \
            "0.0516111, 0.127983, 0.181401, 0.277802, 0.447301, 0.734091, 1.21327", \
            "0.0516456, 0.12799, 0.181427, 0.27782, 0.447309, 0.734097, 1.21328" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.24635, 1.34008, 1.38251, 1.44496, 1.54296, 1.70237, 1.96579", \
            "1.29372, 1.38743, 1.42985, 1.4923, 1.5903, 1.74971, 2.01313", \
            "1.34061, 1.43432, 1.47674, 1.53919, 1.63719, 1.7966, 2.06002", \
            "1.43497, 1.52866, 1.57108, 1.63353, 1.73153, 1.89094, 2.15436", \
            "1.62498, 1.71868, 1.7611, 1.82355, 1.92154, 2.08095, 2.34438", \
            "2.0074, 2.10109, 2.14351, 2.20596, 2.30395, 2.46336, 2.72678", \
            "2.77129, 2.86497, 2.90739, 2.96984, 3.06783, 3.22724, 3.49066" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0519419, 0.117652, 0.158803, 0.228801, 0.35088, 0.560385, 0.916085", \
            "0.0519213, 0.117641, 0.158796, 0.228784, 0.350868, 0.560385, 0.916084", \
            "0.0519043, 0.117624, 0.158784, 0.228769, 0.350874, 0.560387, 0.916086", \
            "0.051914, 0.117629, 0.158785, 0.228774, 0.350862, 0.560382, 0.916083", \
            "0.0519033, 0.117617, 0.15877, 0.228762, 0.35087, 0.560384, 0.916086", \
            "0.0518751, 0.117616, 0.158755, 0.228769, 0.35087, 0.560383, 0.916086", \
            "0.0519283, 0.117618, 0.158772, 0.228772, 0.35086, 0.560378, 0.916084" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178233, 0.0177432, 0.0178125, 0.0178949, 0.0179739, 0.018038, 0.0180831", \
            "0.0178139, 0.0177343, 0.0178035, 0.0178846, 0.017965, 0.018028, 0.0180741", \
            "0.0178066, 0.0177271, 0.0177965, 0.0178771, 0.0179576, 0.0180207, 0.0180663", \
            "0.0177942, 0.0177147, 0.017784, 0.017865, 0.0179453, 0.0180089, 0.0180547", \
            "0.0177762, 0.0176971, 0.0177661, 0.0178471, 0.0179275, 0.0179904, 0.0180369", \
            "0.0177426, 0.0176645, 0.0177322, 0.0178151, 0.0178942, 0.0179577, 0.0180032", \
            "0.0176788, 0.0175996, 0.0176685, 0.0177512, 0.0178298, 0.0178935, 0.0179381" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0221446, 0.0220529, 0.0221484, 0.0222502, 0.0223352, 0.0223915, 0.0224227", \
            "0.0221381, 0.0220458, 0.0221413, 0.0222431, 0.022328, 0.0223843, 0.0224155", \
            "0.0221324, 0.0220408, 0.0221362, 0.022238, 0.0223229, 0.0223792, 0.0224105", \
            "0.0221249, 0.0220332, 0.0221285, 0.0222304, 0.0223153, 0.0223716, 0.0224028", \
            "0.0221147, 0.0220227, 0.0221181, 0.0222199, 0.0223048, 0.0223611, 0.0223923", \
            "0.0221026, 0.0220106, 0.022106, 0.0222078, 0.0222927, 0.022349, 0.0223801", \
            "0.0220889, 0.0219963, 0.0220916, 0.0221933, 0.0222783, 0.0223346, 0.0223658" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00399797;
      rise_capacitance : 0.00401977;
      fall_capacitance : 0.00397616;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
  cell (axle_lsup_4) {
    area : 79.8336;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 0.8);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 541.222;
    leakage_power () {
      value : 541.222;
      when : "!A";
    }
    leakage_power () {
      value : 531.534;
      when : "A";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VDDL) {
      pg_type : primary_power;
      voltage_name : VDDL;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      power_down_function : "(!VDD + !VDDL + VSS)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.004;
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "1.13255, 1.20437, 1.24785, 1.31923, 1.43836, 1.63666, 1.967", \
            "1.18137, 1.2532, 1.29671, 1.36808, 1.48721, 1.68551, 2.01585", \
            "1.23008, 1.30192, 1.34542, 1.41679, 1.53592, 1.73423, 2.06456", \
            "1.3281, 1.39994, 1.44344, 1.51481, 1.63393, 1.83224, 2.16258", \
            "1.5245, 1.59633, 1.63983, 1.71121, 1.83034, 2.02864, 2.35898", \
            "1.91618, 1.98801, 2.03152, 2.10289, 2.22203, 2.42032, 2.75066", \
            "2.69667, 2.7685, 2.81201, 2.88338, 3.00252, 3.20081, 3.53115" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0257855, 0.107883, 0.169189, 0.271876, 0.444381, 0.732052, 1.21156", \
            "0.0258236, 0.107881, 0.1692, 0.27188, 0.444383, 0.732047, 1.21157", \
            "0.0258209, 0.107881, 0.169207, 0.271879, 0.444384, 0.732049, 1.21157", \
            "0.025778, 0.107883, 0.169208, 0.271882, 0.444376, 0.732046, 1.21157", \
            "0.025826, 0.107872, 0.169191, 0.271877, 0.444378, 0.732052, 1.21156", \
            "0.0257716, 0.107881, 0.169192, 0.271874, 0.444384, 0.73205, 1.21157", \
            "0.0257858, 0.107882, 0.169194, 0.271877, 0.444383, 0.732051, 1.21157" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "1.37914, 1.43971, 1.47473, 1.53174, 1.62667, 1.78457, 2.04756", \
            "1.4265, 1.48707, 1.52209, 1.57909, 1.67402, 1.83192, 2.09491", \
            "1.47339, 1.53397, 1.56899, 1.62599, 1.72092, 1.87882, 2.14181", \
            "1.56774, 1.62831, 1.66333, 1.72033, 1.81526, 1.97317, 2.23616", \
            "1.75776, 1.81835, 1.85336, 1.91036, 2.00529, 2.1632, 2.42618", \
            "2.14017, 2.20076, 2.23578, 2.29277, 2.38771, 2.54561, 2.80859", \
            "2.90408, 2.96465, 2.99967, 3.05667, 3.1516, 3.30951, 3.5725" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0215411, 0.0841696, 0.129336, 0.205217, 0.333167, 0.546755, 0.902876", \
            "0.0215425, 0.0841695, 0.129336, 0.205217, 0.333167, 0.546755, 0.902876", \
            "0.0214892, 0.0842072, 0.129336, 0.205216, 0.333163, 0.54676, 0.902873", \
            "0.0215412, 0.0841665, 0.129334, 0.205216, 0.333167, 0.546754, 0.902876", \
            "0.0214968, 0.0842103, 0.129338, 0.205218, 0.333163, 0.546761, 0.902872", \
            "0.0215267, 0.0842167, 0.129345, 0.205226, 0.333161, 0.546762, 0.902873", \
            "0.0215374, 0.0841777, 0.129338, 0.205224, 0.333165, 0.54676, 0.902873" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0416281, 0.0433876, 0.0437412, 0.0439863, 0.0441506, 0.0442501, 0.044315", \
            "0.0416224, 0.0433806, 0.0437312, 0.0439797, 0.0441427, 0.044243, 0.0443048", \
            "0.0416151, 0.0433736, 0.0437248, 0.0439726, 0.0441351, 0.0442305, 0.0442978", \
            "0.0416009, 0.0433591, 0.0437156, 0.0439603, 0.044098, 0.0442244, 0.0442855", \
            "0.0415878, 0.043341, 0.0436953, 0.0439408, 0.0441106, 0.044204, 0.044268", \
            "0.0415492, 0.0433107, 0.0436624, 0.0439088, 0.044071, 0.04417, 0.0442343", \
            "0.0414841, 0.0432459, 0.0435978, 0.0438445, 0.0439932, 0.044106, 0.0441636" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.046474, 0.048559, 0.0488734, 0.0490936, 0.0492304, 0.0493143, 0.0493629", \
            "0.0464678, 0.0485516, 0.0488659, 0.0490861, 0.0492228, 0.0493068, 0.0493561", \
            "0.0464606, 0.0485483, 0.0488598, 0.0490827, 0.0492205, 0.0493034, 0.0493544", \
            "0.0464542, 0.0485396, 0.0488539, 0.0490748, 0.0492108, 0.0492947, 0.0493449", \
            "0.0464429, 0.04853, 0.0488423, 0.0490646, 0.0492019, 0.0492861, 0.0493365", \
            "0.0464327, 0.0485184, 0.0488304, 0.0490524, 0.0491897, 0.0492744, 0.0493249", \
            "0.0464201, 0.0485018, 0.048818, 0.0490388, 0.0491754, 0.0492605, 0.0493072" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00401424;
      rise_capacitance : 0.00403563;
      fall_capacitance : 0.00399286;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
}
