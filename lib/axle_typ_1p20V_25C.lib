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
    area : 83.4624;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 0.8);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 225.395;
    leakage_power () {
      value : 181.824;
      when : "!A";
    }
    leakage_power () {
      value : 225.395;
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
            "1.15381, 1.27489, 1.32601, 1.40023, 1.51955, 1.71754, 2.04753", \
            "1.20278, 1.32387, 1.37499, 1.44926, 1.56858, 1.76656, 2.09655", \
            "1.25152, 1.3726, 1.42373, 1.49799, 1.61731, 1.81529, 2.14529", \
            "1.34942, 1.4705, 1.52162, 1.59588, 1.7152, 1.91319, 2.24318", \
            "1.54524, 1.66629, 1.71741, 1.79167, 1.911, 2.10898, 2.43897", \
            "1.93518, 2.05624, 2.10736, 2.18162, 2.30095, 2.49892, 2.82892", \
            "2.7144, 2.83552, 2.88666, 2.96094, 3.08027, 3.27825, 3.60824" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0653969, 0.150426, 0.199871, 0.289465, 0.452853, 0.736656, 1.21495", \
            "0.0654759, 0.150441, 0.199862, 0.289448, 0.452852, 0.736656, 1.21495", \
            "0.0654723, 0.150435, 0.199839, 0.289435, 0.452855, 0.736653, 1.21495", \
            "0.0654364, 0.150414, 0.19986, 0.289451, 0.452846, 0.736653, 1.21495", \
            "0.0653917, 0.150409, 0.199814, 0.289431, 0.452849, 0.736648, 1.21495", \
            "0.0653795, 0.15041, 0.19983, 0.289444, 0.452854, 0.736649, 1.21495", \
            "0.0655001, 0.150478, 0.199926, 0.28951, 0.452877, 0.736665, 1.21495" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.18935, 2.29724, 2.34332, 2.40905, 2.50966, 2.67087, 2.93552", \
            "2.23414, 2.34203, 2.38812, 2.45385, 2.55446, 2.71566, 2.98031", \
            "2.27883, 2.38672, 2.4328, 2.49853, 2.59914, 2.76035, 3.025", \
            "2.36983, 2.47771, 2.52379, 2.58953, 2.69013, 2.85134, 3.11599", \
            "2.55583, 2.6637, 2.70978, 2.77551, 2.87612, 3.03732, 3.30197", \
            "2.93505, 3.04292, 3.089, 3.15473, 3.25534, 3.41654, 3.68119", \
            "3.7055, 3.81337, 3.85945, 3.92518, 4.02579, 4.18699, 4.45165" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0683815, 0.135575, 0.175241, 0.242824, 0.361765, 0.567919, 0.919314", \
            "0.0683687, 0.135572, 0.175214, 0.242818, 0.36176, 0.56792, 0.919314", \
            "0.0683794, 0.135567, 0.175218, 0.242812, 0.36176, 0.567919, 0.919314", \
            "0.0683584, 0.13553, 0.175233, 0.242818, 0.361754, 0.567918, 0.919313", \
            "0.068392, 0.135551, 0.175203, 0.242811, 0.361752, 0.56792, 0.919313", \
            "0.0683893, 0.135556, 0.17519, 0.242808, 0.361752, 0.567919, 0.919314", \
            "0.0683579, 0.135515, 0.175224, 0.242811, 0.361748, 0.567917, 0.919314" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0190068, 0.0186596, 0.0186901, 0.0187496, 0.0188235, 0.0188907, 0.0189411", \
            "0.0190006, 0.0186527, 0.0186836, 0.0187432, 0.0188165, 0.0188849, 0.0189353", \
            "0.0189937, 0.0186462, 0.0186766, 0.0187365, 0.0188106, 0.0188778, 0.0189282", \
            "0.0189805, 0.0186335, 0.0186641, 0.018724, 0.0187981, 0.0188653, 0.0189157", \
            "0.0189566, 0.0186094, 0.0186401, 0.0186999, 0.018773, 0.0188414, 0.0188918", \
            "0.0189027, 0.0185554, 0.0185862, 0.0186461, 0.0187191, 0.0187875, 0.0188379", \
            "0.0188193, 0.0184715, 0.0185019, 0.0185619, 0.0186362, 0.0187034, 0.0187538" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0243912, 0.0238772, 0.0239083, 0.0239729, 0.0240518, 0.0241249, 0.0241818", \
            "0.0243774, 0.0238635, 0.0238946, 0.0239591, 0.0240381, 0.0241112, 0.024168", \
            "0.024368, 0.0238541, 0.0238852, 0.0239497, 0.0240287, 0.0241018, 0.0241586", \
            "0.0243548, 0.0238409, 0.0238719, 0.0239365, 0.0240155, 0.0240887, 0.0241455", \
            "0.0243374, 0.0238231, 0.0238541, 0.0239187, 0.0239976, 0.0240707, 0.0241276", \
            "0.024318, 0.0238036, 0.0238346, 0.0238992, 0.0239781, 0.0240513, 0.0241082", \
            "0.0243006, 0.0237864, 0.0238174, 0.0238819, 0.0239609, 0.024034, 0.0240908" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00446364;
      rise_capacitance : 0.00448803;
      fall_capacitance : 0.00443924;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
  cell (axle_lsup_4) {
    area : 127.008;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 0.8);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 550.216;
    leakage_power () {
      value : 550.216;
      when : "!A";
    }
    leakage_power () {
      value : 500.067;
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
            "1.30261, 1.37362, 1.41709, 1.48842, 1.60755, 1.80584, 2.13618", \
            "1.3516, 1.42261, 1.4661, 1.53747, 1.65659, 1.85489, 2.18522", \
            "1.40033, 1.47134, 1.51483, 1.5862, 1.70533, 1.90361, 2.23395", \
            "1.49822, 1.56924, 1.61274, 1.68409, 1.80322, 2.00151, 2.33185", \
            "1.69402, 1.76504, 1.80852, 1.87988, 1.99902, 2.19731, 2.52765", \
            "2.08397, 2.15499, 2.19847, 2.26983, 2.38897, 2.58726, 2.91759", \
            "2.86325, 2.93425, 2.97775, 3.04911, 3.16823, 3.36653, 3.69686" \
          );
        }
        rise_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0283616, 0.110114, 0.171345, 0.27396, 0.446458, 0.734123, 1.21364", \
            "0.0283575, 0.110114, 0.171352, 0.273975, 0.446458, 0.734123, 1.21364", \
            "0.0283754, 0.110113, 0.171339, 0.273976, 0.446454, 0.734123, 1.21364", \
            "0.0283383, 0.110111, 0.171336, 0.273973, 0.446458, 0.734123, 1.21364", \
            "0.0283934, 0.11011, 0.171352, 0.27397, 0.446457, 0.734122, 1.21364", \
            "0.0284058, 0.11009, 0.171352, 0.273973, 0.446457, 0.734123, 1.21364", \
            "0.0282795, 0.110114, 0.17133, 0.273973, 0.446453, 0.73412, 1.21364" \
          );
        }
        cell_fall (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "2.32194, 2.38182, 2.41684, 2.47385, 2.56878, 2.72668, 2.98967", \
            "2.36674, 2.4266, 2.46163, 2.51864, 2.61357, 2.77147, 3.03446", \
            "2.41142, 2.47129, 2.50632, 2.56332, 2.65825, 2.81616, 3.07914", \
            "2.50241, 2.56228, 2.59731, 2.65432, 2.74925, 2.90715, 3.17013", \
            "2.6884, 2.74827, 2.7833, 2.8403, 2.93523, 3.09313, 3.35612", \
            "3.06762, 3.12749, 3.16252, 3.21952, 3.31445, 3.47235, 3.73534", \
            "3.83809, 3.89795, 3.93298, 3.98999, 4.08492, 4.24282, 4.5058" \
          );
        }
        fall_transition (TIMING_DELAY_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0236276, 0.0858999, 0.130904, 0.206726, 0.334636, 0.548229, 0.904338", \
            "0.023618, 0.0858997, 0.130929, 0.206725, 0.334637, 0.548227, 0.904338", \
            "0.0236315, 0.0859053, 0.130927, 0.20673, 0.334637, 0.548226, 0.904338", \
            "0.0235941, 0.0858955, 0.130929, 0.206725, 0.334637, 0.548227, 0.904338", \
            "0.0236178, 0.0858968, 0.130899, 0.206728, 0.334636, 0.54823, 0.90434", \
            "0.0236271, 0.0858976, 0.130929, 0.206726, 0.334637, 0.548227, 0.904338", \
            "0.0235879, 0.0858993, 0.130929, 0.206727, 0.334637, 0.548226, 0.904337" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0444659, 0.0459908, 0.0463328, 0.0465703, 0.0467491, 0.0468403, 0.0468991", \
            "0.0444589, 0.0459778, 0.046321, 0.0465718, 0.0467338, 0.046837, 0.0468922", \
            "0.044456, 0.0459718, 0.0463042, 0.046567, 0.0467278, 0.0468118, 0.0468742", \
            "0.0444366, 0.0459652, 0.0463048, 0.0465448, 0.0467236, 0.0468136, 0.0468761", \
            "0.0444184, 0.0459411, 0.0462771, 0.0465063, 0.0467007, 0.0467907, 0.0468483", \
            "0.0443647, 0.045887, 0.0462242, 0.0464534, 0.0466478, 0.0467366, 0.0467918", \
            "0.0442839, 0.0457843, 0.0461443, 0.0463843, 0.0465379, 0.0466387, 0.0466975" \
          );
        }
        fall_power (POWER_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.004, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0506583, 0.0524729, 0.0527766, 0.0530004, 0.0531513, 0.0532444, 0.0532953", \
            "0.0506461, 0.0524584, 0.0527628, 0.052983, 0.0531328, 0.0532273, 0.0532808", \
            "0.0506351, 0.0524488, 0.0527534, 0.0529734, 0.0531249, 0.0532181, 0.0532685", \
            "0.0506217, 0.0524373, 0.0527412, 0.0529615, 0.0531118, 0.0532063, 0.0532591", \
            "0.0506041, 0.0524195, 0.0527232, 0.052947, 0.0530917, 0.0531859, 0.05324", \
            "0.0505846, 0.0523984, 0.0527023, 0.0529232, 0.0530729, 0.0531675, 0.0532203", \
            "0.0505669, 0.0523822, 0.0526867, 0.0529069, 0.0530566, 0.0531514, 0.0532046" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00446343;
      rise_capacitance : 0.00448754;
      fall_capacitance : 0.00443931;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
}
