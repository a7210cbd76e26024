library (liberty_lsup_1_3x3_typ) {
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
  default_max_capacitance : 0.2592;
  default_max_fanout : 8;
  default_max_transition : 1.263;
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
  operating_conditions (liberty_lsup_1_3x3_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : liberty_lsup_1_3x3_typ;
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.2592");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.2592");
  }
  cell (axle_lsup_1) {
    area : 83.4624;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 0.8);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 225.407;
    leakage_power () {
      value : 181.824;
      when : "!A";
    }
    leakage_power () {
      value : 225.407;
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
      max_capacitance : 0.2592;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.839508, 1.08196, 1.61614", \
            "1.03518, 1.27756, 1.81173", \
            "1.62025, 1.86261, 2.39678" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0583436, 0.287795, 1.05109", \
            "0.0583374, 0.287793, 1.05109", \
            "0.058342, 0.28779, 1.05109" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "1.41175, 1.61339, 2.04561", \
            "1.59766, 1.79925, 2.23148", \
            "2.17485, 2.37643, 2.80866" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.057574, 0.232606, 0.795983", \
            "0.0575843, 0.232594, 0.795982", \
            "0.0575638, 0.232587, 0.795983" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0136221, 0.0134332, 0.0135791", \
            "0.0136009, 0.0134118, 0.0135581", \
            "0.0135228, 0.0133331, 0.0134771" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0179089, 0.0176741, 0.017859", \
            "0.0178745, 0.0176397, 0.0178248", \
            "0.0178541, 0.0176191, 0.0178042" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 1.263;
      capacitance : 0.00180811;
      rise_capacitance : 0.00183221;
      fall_capacitance : 0.00178402;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
}
