library (aeio_typ_1p20V_3p30V_25C) {
  comment : "ambiedgeio: I/O-ring cells for IHP SG13G2, post-layout (Magic) characterisation";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (aeio_typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : aeio_typ_1p20V_3p30V_25C;
  default_max_transition : 1.2;
  default_max_capacitance : 0.04;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_cell_leakage_power : 0;
  default_leakage_power_density : 0;
  default_fanout_load : 1;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  input_voltage (core) { vil : 0; vih : 1.2; vimin : 0; vimax : 1.2; }
  output_voltage (io) { vol : 0; voh : 3.3; vomin : 0; vomax : 3.3; }
  lu_table_template (aeio_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (aeio_4x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.4, 1.2");
    index_2 ("0.002, 0.01, 0.04");
  }
  cell (aeio_lsup_x1) {
    area : 1980;
    is_level_shifter : true;
    level_shifter_type : LH;
    input_voltage_range (1.08, 1.2);
    output_voltage_range (3, 3.3);
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : iovdd;
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : iovss;
    }
    leakage_power () {
      when : "!i";
      related_pg_pin : iovdd;
      value : 2.7639;
    }
    leakage_power () {
      when : "!i";
      related_pg_pin : vdd;
      value : 53.898;
    }
    leakage_power () {
      when : "i";
      related_pg_pin : iovdd;
      value : 2.299;
    }
    leakage_power () {
      when : "i";
      related_pg_pin : vdd;
      value : 118.15;
    }
    cell_leakage_power : 120.45;
    pin (i) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_signal_level : vdd;
      input_voltage_range (1.08, 1.2);
      capacitance : 0.01879;
      rise_capacitance : 0.018729;
      fall_capacitance : 0.01879;
      max_transition : 1.2;
    }
    pin (o) {
      direction : output;
      function : "i";
      related_power_pin : iovdd;
      related_ground_pin : vss;
      power_down_function : "!vdd + !iovdd + vss";
      output_voltage_range (3, 3.3);
      max_capacitance : 0.04;
      max_transition : 1.2;
      timing () {
        related_pin : "i";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (aeio_4x3) {
          values ( \
            "0.34019, 0.39576, 0.56094", \
            "0.37241, 0.42796, 0.59328", \
            "0.5055, 0.56069, 0.72561", \
            "0.90326, 0.95699, 1.1193" );
        }
        rise_transition (aeio_4x3) {
          values ( \
            "0.1943, 0.26764, 0.58373", \
            "0.19498, 0.26815, 0.58381", \
            "0.19539, 0.26849, 0.58377", \
            "0.1931, 0.26729, 0.58399" );
        }
        cell_fall (aeio_4x3) {
          values ( \
            "0.49695, 0.54523, 0.68502", \
            "0.51462, 0.56287, 0.70279", \
            "0.57078, 0.61867, 0.75833", \
            "0.63045, 0.67835, 0.8184" );
        }
        fall_transition (aeio_4x3) {
          values ( \
            "0.16218, 0.22129, 0.43161", \
            "0.16225, 0.22144, 0.43174", \
            "0.16233, 0.22165, 0.43192", \
            "0.16355, 0.22313, 0.43316" );
        }
      }
      internal_power () {
        related_pin : "i";
        related_pg_pin : iovdd;
        rise_power (aeio_4x3) {
          values ( \
            "0.27686, 0.27743, 0.27847", \
            "0.27807, 0.27858, 0.27976", \
            "0.28839, 0.28856, 0.28933", \
            "0.3425, 0.34185, 0.3402" );
        }
        fall_power (aeio_4x3) {
          values ( \
            "0.23383, 0.22973, 0.22214", \
            "0.22892, 0.22477, 0.2172", \
            "0.22633, 0.22192, 0.21412", \
            "0.22717, 0.22253, 0.21467" );
        }
      }
      internal_power () {
        related_pin : "i";
        related_pg_pin : vdd;
        rise_power (aeio_4x3) {
          values ( \
            "-0.0062712, -0.006256, -0.0062412", \
            "-0.0072266, -0.007225, -0.0072198", \
            "-0.0075065, -0.0075067, -0.007507", \
            "-0.0064172, -0.0064172, -0.0064174" );
        }
        fall_power (aeio_4x3) {
          values ( \
            "0.031969, 0.031976, 0.031984", \
            "0.031511, 0.031517, 0.031526", \
            "0.031367, 0.031367, 0.031369", \
            "0.032565, 0.032564, 0.032564" );
        }
      }
    }
  }
}
