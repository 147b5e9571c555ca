/* ===========================================================================
   brenk_slow_1p08V_125C.lib   Brenk cells, ss process, 1.08 V, 125 C
   =========================================================================== */

library (brenk_slow_1p08V_125C) {
  delay_model                   : table_lookup;
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  current_unit                  : "1uA";
  pulling_resistance_unit       : "1kohm";
  leakage_power_unit            : "1pW";
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library      : 1;
  default_fanout_load           : 1;
  default_max_transition        : 2.5074;
  capacitive_load_unit (1,pf);

  nom_process     : 1;
  nom_voltage     : 1.08;
  nom_temperature : 125;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow_1p08V_125C) {
    process     : 1;
    voltage     : 1.08;
    temperature : 125;
  }
  default_operating_conditions : slow_1p08V_125C;

  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }

  cell (brk_c2_x1) {
    area : 30.8448;
    pg_pin (VDD) {
      pg_type      : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type      : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("a b", "IQ") {
      table : "H H : - : H ,\
               L L : - : L ,\
               H L : - : N ,\
               L H : - : N ";
    }
    pin (IQ) {
      direction     : "internal";
      internal_node : "IQ";
    }
    pin (a) {
      direction          : "input";
      capacitance        : 0.003239;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (b) {
      direction          : "input";
      capacitance        : 0.003871;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (q) {
      direction          : "output";
      state_function     : "IQ";
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
  }

  cell (brk_c2a_x1) {
    area : 14.5152;
    pg_pin (VDD) {
      pg_type      : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type      : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("a b", "IQ") {
      table : "H H : - : H ,\
               L - : - : L ,\
               H L : - : N ";
    }
    pin (IQ) {
      direction     : "internal";
      internal_node : "IQ";
    }
    pin (a) {
      direction          : "input";
      capacitance        : 0.001467;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (b) {
      direction          : "input";
      capacitance        : 0.001215;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (q) {
      direction          : "output";
      state_function     : "IQ";
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
  }

  cell (brk_c2r_x1) {
    area : 21.7728;
    pg_pin (VDD) {
      pg_type      : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type      : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("a b rn", "IQ") {
      table : "- - L : - : L ,\
               H H H : - : H ,\
               L L H : - : L ,\
               H L H : - : N ,\
               L H H : - : N ";
    }
    pin (IQ) {
      direction     : "internal";
      internal_node : "IQ";
    }
    pin (a) {
      direction          : "input";
      capacitance        : 0.002433;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (b) {
      direction          : "input";
      capacitance        : 0.003492;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (rn) {
      direction          : "input";
      capacitance        : 0.001694;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (q) {
      direction          : "output";
      state_function     : "IQ";
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
  }

  cell (brk_mutex2_x1) {
    area : 47.1744;
    pg_pin (VDD) {
      pg_type      : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type      : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("r1 r2", "IG1 IG2") {
      table : "L L : - - : L L ,\
               H L : - - : H L ,\
               L H : - - : L H ,\
               H H : L L : H L ,\
               H H : H L : N N ,\
               H H : L H : N N ,\
               H H : H H : X X ";
    }
    pin (IG1) {
      direction     : "internal";
      internal_node : "IG1";
    }
    pin (IG2) {
      direction     : "internal";
      internal_node : "IG2";
    }
    pin (r1) {
      direction          : "input";
      capacitance        : 0.00243;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (r2) {
      direction          : "input";
      capacitance        : 0.00217;
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (g1) {
      direction          : "output";
      state_function     : "IG1";
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
    pin (g2) {
      direction          : "output";
      state_function     : "IG2";
      related_power_pin  : "VDD";
      related_ground_pin : "VSS";
    }
  }
}
