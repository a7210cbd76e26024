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
            "0.999312, 1.09827, 1.14373, 1.21533, 1.33428, 1.53241, 1.86262", \
            "1.04818, 1.1471, 1.19258, 1.26417, 1.38311, 1.58124, 1.91145", \
            "1.09691, 1.19581, 1.24129, 1.31288, 1.43183, 1.62996, 1.96016", \
            "1.19494, 1.29383, 1.33931, 1.4109, 1.52984, 1.72797, 2.05818", \
            "1.39133, 1.49023, 1.5357, 1.6073, 1.72624, 1.92437, 2.25458", \
            "1.78303, 1.88192, 1.9274, 1.99899, 2.11794, 2.31607, 2.64627", \
            "2.56353, 2.66247, 2.70795, 2.77955, 2.89849, 3.09662, 3.42682" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0512295, 0.127409, 0.180959, 0.27754, 0.447165, 0.734009, 1.21321", \
            "0.0512181, 0.12736, 0.18096, 0.277538, 0.447159, 0.734011, 1.21321", \
            "0.0511784, 0.12735, 0.180971, 0.27754, 0.447163, 0.73401, 1.21321", \
            "0.0512427, 0.127341, 0.180956, 0.277538, 0.447157, 0.73401, 1.2132", \
            "0.0511665, 0.12736, 0.180964, 0.277534, 0.447162, 0.734008, 1.2132", \
            "0.051211, 0.127388, 0.180946, 0.277527, 0.447165, 0.734009, 1.2132", \
            "0.05122, 0.127423, 0.180959, 0.277551, 0.447167, 0.73401, 1.21321" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.2439, 1.33742, 1.37978, 1.44217, 1.54013, 1.69953, 1.96296", \
            "1.29128, 1.38476, 1.42712, 1.48951, 1.58746, 1.74686, 2.01029", \
            "1.3382, 1.43166, 1.47401, 1.5364, 1.63436, 1.79375, 2.05719", \
            "1.43253, 1.526, 1.56835, 1.63074, 1.72869, 1.88809, 2.15152", \
            "1.62257, 1.71602, 1.75837, 1.82076, 1.91871, 2.07811, 2.34154", \
            "2.00497, 2.09843, 2.14078, 2.20317, 2.30112, 2.46052, 2.72395", \
            "2.76882, 2.86229, 2.90463, 2.96702, 3.06498, 3.22437, 3.4878" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0518016, 0.117444, 0.158601, 0.228615, 0.350769, 0.560345, 0.916091", \
            "0.0517711, 0.117432, 0.158576, 0.228609, 0.350765, 0.560341, 0.91609", \
            "0.0518101, 0.117411, 0.15857, 0.228615, 0.350759, 0.560334, 0.916088", \
            "0.0517685, 0.11742, 0.158565, 0.228601, 0.350759, 0.560338, 0.916089", \
            "0.0518078, 0.117405, 0.158565, 0.228606, 0.350753, 0.56033, 0.916087", \
            "0.0517977, 0.11741, 0.158572, 0.228599, 0.350744, 0.560331, 0.916085", \
            "0.0517782, 0.11741, 0.158562, 0.228586, 0.350754, 0.560337, 0.91609" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0177534, 0.0176826, 0.0177511, 0.0178335, 0.0179125, 0.0179764, 0.0180218", \
            "0.0177441, 0.0176729, 0.0177426, 0.017824, 0.0179042, 0.0179675, 0.0180127", \
            "0.0177371, 0.0176666, 0.0177355, 0.0178167, 0.0178962, 0.0179602, 0.0180055", \
            "0.0177253, 0.0176531, 0.017723, 0.0178041, 0.0178845, 0.0179478, 0.0179927", \
            "0.0177067, 0.017635, 0.0177051, 0.0177865, 0.0178666, 0.0179299, 0.0179755", \
            "0.0176744, 0.0176029, 0.0176715, 0.017754, 0.0178344, 0.0178975, 0.0179412", \
            "0.0176107, 0.0175391, 0.0176075, 0.0176904, 0.0177706, 0.0178325, 0.0178769" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220565, 0.0219666, 0.0220622, 0.0221641, 0.0222489, 0.0223052, 0.0223365", \
            "0.0220489, 0.0219596, 0.0220551, 0.0221569, 0.0222418, 0.022298, 0.0223293", \
            "0.0220445, 0.0219545, 0.0220501, 0.0221519, 0.0222367, 0.0222929, 0.0223242", \
            "0.0220364, 0.0219469, 0.0220424, 0.0221442, 0.022229, 0.0222853, 0.0223165", \
            "0.0220267, 0.0219365, 0.022032, 0.0221338, 0.0222186, 0.0222748, 0.0223061", \
            "0.0220146, 0.0219243, 0.0220198, 0.0221216, 0.0222064, 0.0222626, 0.0222939", \
            "0.0220002, 0.02191, 0.0220054, 0.0221072, 0.022192, 0.0222483, 0.0222796" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00399795;
      rise_capacitance : 0.00401973;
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
