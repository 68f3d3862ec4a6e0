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
  lu_table_template (aeio_seq_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.005, 0.04");
  }
  lu_table_template (aeio_seq_check_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.02, 0.2");
  }
  power_lut_template (aeio_seq_power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2");
    index_2 ("0.005, 0.04");
  }
  power_lut_template (aeio_seq_clk_power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2");
  }
  power_lut_template (aeio_seq_d_power_2) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2");
  }
  cell (aeio_dfft_x1) {
    area : 3420;
    dont_use : true;
    dont_touch : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : vdd;
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : vss;
    }
    leakage_power () {
      when : "!CLK & !D & !Q";
      related_pg_pin : vdd;
      value : 714.5;
    }
    leakage_power () {
      when : "!CLK & !D & Q";
      related_pg_pin : vdd;
      value : 584.69;
    }
    leakage_power () {
      when : "!CLK & D & !Q";
      related_pg_pin : vdd;
      value : 655.14;
    }
    leakage_power () {
      when : "!CLK & D & Q";
      related_pg_pin : vdd;
      value : 602.26;
    }
    leakage_power () {
      when : "CLK & !D & !Q";
      related_pg_pin : vdd;
      value : 690.44;
    }
    leakage_power () {
      when : "CLK & !D & Q";
      related_pg_pin : vdd;
      value : 560.07;
    }
    leakage_power () {
      when : "CLK & D & !Q";
      related_pg_pin : vdd;
      value : 630.52;
    }
    leakage_power () {
      when : "CLK & D & Q";
      related_pg_pin : vdd;
      value : 578.18;
    }
    cell_leakage_power : 626.98;
    statetable ("CLK D", "IQ") {
      table : "R L : - : L, \
               F L : - : L, \
               R H : - : H, \
               F H : - : H, \
               L - : - : N, \
               H - : - : N";
    }
    pin (Q) {
      direction : output;
      related_power_pin : vdd;
      related_ground_pin : vss;
      function : "IQ";
      internal_node : "IQ";
      max_capacitance : 0.04;
      max_transition : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (aeio_seq_delay_2x2) {
          values ( \
            "0.36818, 0.40935", \
            "0.41068, 0.45633" );
        }
        rise_transition (aeio_seq_delay_2x2) {
          values ( \
            "0.052048, 0.11878", \
            "0.052019, 0.11878" );
        }
        cell_fall (aeio_seq_delay_2x2) {
          values ( \
            "0.29545, 0.33123", \
            "0.36151, 0.39726" );
        }
        fall_transition (aeio_seq_delay_2x2) {
          values ( \
            "0.043578, 0.093383", \
            "0.043746, 0.093605" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (aeio_seq_delay_2x2) {
          values ( \
            "0.33765, 0.37853", \
            "0.39909, 0.44005" );
        }
        rise_transition (aeio_seq_delay_2x2) {
          values ( \
            "0.052617, 0.11941", \
            "0.052521, 0.11932" );
        }
        cell_fall (aeio_seq_delay_2x2) {
          values ( \
            "0.33744, 0.37592", \
            "0.39037, 0.42931" );
        }
        fall_transition (aeio_seq_delay_2x2) {
          values ( \
            "0.043803, 0.09311", \
            "0.043753, 0.093117" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : vdd;
        rise_power (aeio_seq_power_2x2) {
          values ( \
            "0.065576, 0.066158", \
            "0.064562, 0.065143" );
        }
        fall_power (aeio_seq_power_2x2) {
          values ( \
            "0.068033, 0.068929", \
            "0.06697, 0.067859" );
        }
      }
    }
    pin (D) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      nextstate_type : data;
      capacitance : 0.013794;
      rise_capacitance : 0.013794;
      fall_capacitance : 0.013126;
      max_transition : 0.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (aeio_seq_check_2x2) {
          values ( \
            "0.14921, 0.11101", \
            "0.19921, 0.16101" );
        }
        fall_constraint (aeio_seq_check_2x2) {
          values ( \
            "0.25305, 0.26764", \
            "0.29404, 0.31142" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (aeio_seq_check_2x2) {
          values ( \
            "0.19552, 0.22192", \
            "0.24832, 0.27472" );
        }
        fall_constraint (aeio_seq_check_2x2) {
          values ( \
            "0.26044, 0.21323", \
            "0.31044, 0.26044" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (aeio_seq_check_2x2) {
          values ( \
            "-0.03243, 0.00961", \
            "-0.08257, -0.04654" );
        }
        fall_constraint (aeio_seq_check_2x2) {
          values ( \
            "-0.14346, -0.12852", \
            "-0.19419, 0.22085" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (aeio_seq_check_2x2) {
          values ( \
            "-0.08367, -0.13186", \
            "-0.11248, -0.1514" );
        }
        fall_constraint (aeio_seq_check_2x2) {
          values ( \
            "-0.05986, 0.00059", \
            "-0.09902, -0.05814" );
        }
      }
      internal_power () {
        when : "!CLK";
        related_pg_pin : vdd;
        rise_power (aeio_seq_d_power_2) {
          values ("0.013281, 0.012613");
        }
        fall_power (aeio_seq_d_power_2) {
          values ("0.03415, 0.033561");
        }
      }
      internal_power () {
        when : "CLK";
        related_pg_pin : vdd;
        rise_power (aeio_seq_d_power_2) {
          values ("0.019341, 0.018944");
        }
        fall_power (aeio_seq_d_power_2) {
          values ("0.03404, 0.033619");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      clock : true;
      capacitance : 0.019425;
      rise_capacitance : 0.01895;
      fall_capacitance : 0.019425;
      max_transition : 0.2;
      min_pulse_width () {
        constraint_high : 0.31064;
        constraint_low : 0.25915;
      }
      internal_power () {
        when : "!D & !Q";
        related_pg_pin : vdd;
        rise_power (aeio_seq_clk_power_2) {
          values ("-0.0038429, -0.0042437");
        }
        fall_power (aeio_seq_clk_power_2) {
          values ("0.025391, 0.025051");
        }
      }
      internal_power () {
        when : "D & Q";
        related_pg_pin : vdd;
        rise_power (aeio_seq_clk_power_2) {
          values ("-0.0022752, -0.0027794");
        }
        fall_power (aeio_seq_clk_power_2) {
          values ("0.023929, 0.023635");
        }
      }
    }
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
