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
    area : 76.2048;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.6, 0.6);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 225.406;
    leakage_power () {
      value : 181.824;
      when : "!A";
    }
    leakage_power () {
      value : 225.406;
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
            "1.15138, 1.27439, 1.3258, 1.40019, 1.51955, 1.71753, 2.04751", \
            "1.20039, 1.32337, 1.37479, 1.44921, 1.56858, 1.76656, 2.09654", \
            "1.24913, 1.37211, 1.42352, 1.49795, 1.61731, 1.81529, 2.14527", \
            "1.34702, 1.47, 1.52141, 1.59584, 1.7152, 1.91318, 2.24316", \
            "1.54282, 1.6658, 1.71721, 1.79164, 1.911, 2.10897, 2.43895", \
            "1.93276, 2.05574, 2.10715, 2.18158, 2.30095, 2.49892, 2.8289", \
            "2.71199, 2.83501, 2.88644, 2.96089, 3.08025, 3.27823, 3.6082" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0642899, 0.150266, 0.199694, 0.289086, 0.45226, 0.735914, 1.21415", \
            "0.0642097, 0.150282, 0.199687, 0.28908, 0.452255, 0.735914, 1.21415", \
            "0.0642067, 0.150287, 0.199673, 0.289065, 0.452255, 0.735914, 1.21416", \
            "0.0642555, 0.150248, 0.199676, 0.289075, 0.45225, 0.735912, 1.21415", \
            "0.0642751, 0.150271, 0.199636, 0.289051, 0.45225, 0.73591, 1.21415", \
            "0.0642786, 0.150276, 0.199639, 0.289061, 0.452256, 0.735911, 1.21416", \
            "0.0642318, 0.150314, 0.199744, 0.289135, 0.452285, 0.735925, 1.21416" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.18812, 2.29758, 2.34382, 2.40966, 2.51034, 2.6716, 2.93628", \
            "2.23292, 2.34238, 2.38862, 2.45446, 2.55514, 2.71639, 2.98108", \
            "2.27762, 2.38707, 2.4333, 2.49914, 2.59982, 2.76108, 3.02576", \
            "2.36861, 2.47806, 2.5243, 2.59014, 2.69081, 2.85207, 3.11675", \
            "2.55461, 2.66405, 2.71029, 2.77612, 2.8768, 3.03806, 3.30274", \
            "2.93384, 3.04327, 3.0895, 3.15534, 3.25602, 3.41728, 3.68196", \
            "3.70428, 3.81372, 3.85996, 3.92579, 4.02647, 4.18772, 4.45241" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0676398, 0.135336, 0.175001, 0.24255, 0.361452, 0.56757, 0.918933", \
            "0.0676278, 0.135339, 0.17498, 0.242536, 0.361451, 0.567572, 0.918934", \
            "0.0676654, 0.135332, 0.174982, 0.242535, 0.361449, 0.567571, 0.918934", \
            "0.0676247, 0.135285, 0.174986, 0.242538, 0.361437, 0.567572, 0.918932", \
            "0.0676478, 0.135324, 0.174944, 0.242535, 0.361442, 0.567573, 0.918933", \
            "0.0676535, 0.135325, 0.174958, 0.242529, 0.361444, 0.567572, 0.918934", \
            "0.067627, 0.135275, 0.174976, 0.24253, 0.361433, 0.567572, 0.918932" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189325, 0.0185502, 0.018581, 0.0186415, 0.0187158, 0.0187854, 0.0188358", \
            "0.0189266, 0.0185435, 0.0185746, 0.0186348, 0.0187101, 0.0187785, 0.0188301", \
            "0.0189199, 0.018537, 0.0185679, 0.0186284, 0.0187029, 0.0187713, 0.0188241", \
            "0.0189068, 0.0185245, 0.0185551, 0.0186159, 0.0186905, 0.0187589, 0.0188117", \
            "0.0188827, 0.0185003, 0.0185311, 0.0185918, 0.0186666, 0.018735, 0.0187866", \
            "0.0188285, 0.0184463, 0.0184773, 0.0185382, 0.0186127, 0.0186811, 0.0187327", \
            "0.0187457, 0.0183626, 0.0183931, 0.0184538, 0.0185286, 0.0185982, 0.0186486" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242382, 0.0236754, 0.0237067, 0.0237725, 0.0238528, 0.0239269, 0.0239846", \
            "0.0242244, 0.0236619, 0.0236932, 0.023759, 0.0238393, 0.0239134, 0.0239712", \
            "0.0242152, 0.0236527, 0.0236841, 0.0237497, 0.02383, 0.0239042, 0.0239619", \
            "0.0242024, 0.0236396, 0.023671, 0.0237366, 0.0238169, 0.0238912, 0.0239488", \
            "0.0241847, 0.0236219, 0.0236532, 0.023719, 0.0237991, 0.0238734, 0.0239311", \
            "0.024165, 0.0236026, 0.0236339, 0.0236995, 0.0237798, 0.023854, 0.0239117", \
            "0.0241485, 0.0235854, 0.0236167, 0.0236823, 0.0237626, 0.0238369, 0.0238945" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00446369;
      rise_capacitance : 0.00448806;
      fall_capacitance : 0.00443932;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
}
