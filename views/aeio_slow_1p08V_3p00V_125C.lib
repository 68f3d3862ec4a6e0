library (aeio_slow_1p08V_3p00V_125C) {
  comment : "ambiedgeio: I/O-ring cells for IHP SG13G2, post-layout (Magic) characterisation";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd, 1.08);
  voltage_map (iovdd, 3);
  voltage_map (vss, 0);
  voltage_map (iovss, 0);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (aeio_slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : aeio_slow_1p08V_3p00V_125C;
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
  input_voltage (core) { vil : 0; vih : 1.08; vimin : 0; vimax : 1.08; }
  output_voltage (io) { vol : 0; voh : 3; vomin : 0; vomax : 3; }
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
      value : 191.51;
    }
    leakage_power () {
      when : "!i";
      related_pg_pin : vdd;
      value : 51.258;
    }
    leakage_power () {
      when : "i";
      related_pg_pin : iovdd;
      value : 154.32;
    }
    leakage_power () {
      when : "i";
      related_pg_pin : vdd;
      value : 1048.3;
    }
    cell_leakage_power : 1202.6;
    pin (i) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      level_shifter_data_pin : true;
      input_signal_level : vdd;
      input_voltage_range (1.08, 1.2);
      capacitance : 0.017848;
      rise_capacitance : 0.017492;
      fall_capacitance : 0.017848;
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
            "0.9283, 1.0337, 1.3115", \
            "0.96401, 1.0694, 1.3473", \
            "1.0981, 1.2029, 1.48", \
            "1.4911, 1.595, 1.8707" );
        }
        rise_transition (aeio_4x3) {
          values ( \
            "0.45661, 0.57428, 1.0275", \
            "0.45708, 0.57476, 1.0278", \
            "0.45674, 0.57434, 1.0273", \
            "0.45115, 0.56902, 1.0242" );
        }
        cell_fall (aeio_4x3) {
          values ( \
            "0.91218, 0.9855, 1.1945", \
            "0.93021, 1.0038, 1.2132", \
            "1.0029, 1.0761, 1.2854", \
            "1.1156, 1.1884, 1.3972" );
        }
        fall_transition (aeio_4x3) {
          values ( \
            "0.25137, 0.34172, 0.65561", \
            "0.25147, 0.34186, 0.65572", \
            "0.25161, 0.34207, 0.65589", \
            "0.2519, 0.34259, 0.65642" );
        }
      }
      internal_power () {
        related_pin : "i";
        related_pg_pin : iovdd;
        rise_power (aeio_4x3) {
          values ( \
            "0.29994, 0.29793, 0.2926", \
            "0.30082, 0.29876, 0.29347", \
            "0.30331, 0.30105, 0.29555", \
            "0.31609, 0.31371, 0.30794" );
        }
        fall_power (aeio_4x3) {
          values ( \
            "0.19886, 0.19578, 0.19036", \
            "0.19628, 0.19326, 0.18792", \
            "0.19273, 0.18956, 0.18417", \
            "0.19209, 0.18876, 0.18306" );
        }
      }
      internal_power () {
        related_pin : "i";
        related_pg_pin : vdd;
        rise_power (aeio_4x3) {
          values ( \
            "-0.0047069, -0.0046944, -0.0046835", \
            "-0.0054254, -0.0054205, -0.0054124", \
            "-0.0058964, -0.0058966, -0.0058965", \
            "-0.0056954, -0.0056955, -0.0056956" );
        }
        fall_power (aeio_4x3) {
          values ( \
            "0.025164, 0.025168, 0.025171", \
            "0.024879, 0.024885, 0.024891", \
            "0.024553, 0.024555, 0.024558", \
            "0.024734, 0.024734, 0.024734" );
        }
      }
    }
  }
}
