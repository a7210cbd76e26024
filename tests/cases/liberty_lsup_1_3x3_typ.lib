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
  default_max_capacitance : 0.18;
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
    index_2 ("0.001, 0.0648, 0.18");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.001, 0.0648, 0.18");
  }
  cell (axle_lsup_1) {
    area : 72.576;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.6, 0.6);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 227.682;
    leakage_power () {
      value : 188.278;
      when : "!A";
    }
    leakage_power () {
      value : 227.682;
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
      max_capacitance : 0.18;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.86003, 1.11255, 1.4296", \
            "1.05567, 1.30812, 1.62517", \
            "1.64063, 1.89305, 2.2101" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0609975, 0.293575, 0.737012", \
            "0.0609367, 0.293585, 0.73701", \
            "0.0610016, 0.293563, 0.73701" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "1.41792, 1.62124, 1.88009", \
            "1.60384, 1.80712, 2.06597", \
            "2.18101, 2.38429, 2.64313" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0582828, 0.233626, 0.563389", \
            "0.0582756, 0.2336, 0.563387", \
            "0.0582353, 0.233604, 0.563385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0139204, 0.0136586, 0.0137759", \
            "0.013899, 0.0136372, 0.0137549", \
            "0.0138188, 0.0135573, 0.0136739" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.18");
          values ( \
            "0.0182136, 0.0179572, 0.0181058", \
            "0.0181795, 0.0179231, 0.0180718", \
            "0.0181588, 0.0179024, 0.0180511" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 1.263;
      capacitance : 0.00180801;
      rise_capacitance : 0.00183196;
      fall_capacitance : 0.00178406;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
}
