library (liberty_two_cells_3x3_typ) {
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
  operating_conditions (liberty_two_cells_3x3_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : liberty_two_cells_3x3_typ;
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
    area : 61.6896;
    cell_footprint : "lsup";
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (0.35, 0.8);
    output_voltage_range (1.2, 1.2);
    cell_leakage_power : 256.874;
    leakage_power () {
      value : 172.833;
      when : "!A";
    }
    leakage_power () {
      value : 256.874;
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
            "0.719393, 0.919787, 1.45484", \
            "0.914822, 1.11524, 1.65029", \
            "1.50258, 1.703, 2.23805" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0415557, 0.272864, 1.04837", \
            "0.0415498, 0.272858, 1.04836", \
            "0.0415594, 0.272861, 1.04836" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.866968, 1.04625, 1.47589", \
            "1.05486, 1.23414, 1.66378", \
            "1.62856, 1.80783, 2.23747" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0419843, 0.219812, 0.796461", \
            "0.0419441, 0.219802, 0.796467", \
            "0.0419971, 0.219795, 0.796466" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0126205, 0.0128267, 0.0129518", \
            "0.0125896, 0.0127952, 0.0129222", \
            "0.0125348, 0.0127392, 0.0128641" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0148532, 0.0151061, 0.0152599", \
            "0.014817, 0.0150692, 0.015223", \
            "0.0147902, 0.0150424, 0.0151964" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 1.263;
      capacitance : 0.00231808;
      rise_capacitance : 0.00234155;
      fall_capacitance : 0.00229461;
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
    cell_leakage_power : 542.667;
    leakage_power () {
      value : 542.667;
      when : "!A";
    }
    leakage_power () {
      value : 529.813;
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
            "0.81314, 0.866821, 1.00155", \
            "1.0086, 1.06229, 1.19701", \
            "1.59636, 1.65004, 1.78476" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0173232, 0.0757025, 0.268489", \
            "0.0173284, 0.0756674, 0.268487", \
            "0.0173258, 0.0757031, 0.268485" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.949961, 0.995425, 1.10325", \
            "1.13784, 1.18333, 1.29114", \
            "1.71153, 1.75703, 1.86484" \
          );
        }
        fall_transition (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0144279, 0.0593141, 0.201664", \
            "0.014437, 0.0593128, 0.201673", \
            "0.0144389, 0.0592586, 0.20167" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0309146, 0.0323402, 0.0329632", \
            "0.0308838, 0.0323059, 0.032932", \
            "0.0308284, 0.0322546, 0.0328765" \
          );
        }
        fall_power (POWER_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.001, 0.0648, 0.2592");
          values ( \
            "0.0328037, 0.0345291, 0.0350816", \
            "0.0327645, 0.0344914, 0.0350435", \
            "0.0327388, 0.0344701, 0.0350247" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      max_transition : 1.263;
      capacitance : 0.00231824;
      rise_capacitance : 0.00234177;
      fall_capacitance : 0.00229472;
      input_signal_level : VDDL;
      level_shifter_data_pin : true;
      related_power_pin : VDDL;
      related_ground_pin : VSS;
    }
  }
}
