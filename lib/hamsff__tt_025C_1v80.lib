/* hamsff__tt_025C_1v80: hamsff flip-flops at tt_025C_1v80 (models tt, 25 C, VDD 1.80 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
 * Thresholds: delay 50 %, transition 20-80 %.  Do not edit: regenerate with make. */
library ("hamsff__tt_025C_1v80") {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, pf);
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.80;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.80;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_1v80";
    default_max_transition : 1.5;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    voltage_map ("VPWR", 1.80);
    voltage_map ("VPB", 1.80);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("hamsff_del_2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    lu_table_template ("hamsff_cons_1") {
        variable_1 : related_pin_transition;
        index_1 ("1, 2, 3");
    }
    power_lut_template ("hamsff_pwr_2") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    power_lut_template ("hamsff_pwr_1") {
        variable_1 : input_transition_time;
        index_1 ("1, 2, 3");
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 22.31;
      leakage_power () {
        value : 7.58;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.02;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 37.85;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.13;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.528;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.92;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.851;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.59;
        when : "CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
      }
      pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
      }
      pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
      }
      pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
      }
      pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
      }
      pin ("CLK") {
        direction : "input";
        clock : "true";
        capacitance : 0.002434;
        rise_capacitance : 0.002437;
        fall_capacitance : 0.002431;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02199, 0.02161, 0.02332");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02983, 0.02983, 0.03271");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.1724"); }
          fall_constraint ("scalar") { values ("0.2651"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002179;
        rise_capacitance : 0.002176;
        fall_capacitance : 0.002182;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.09141, 0.07031, 0.07031");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.1969, 0.1547, 0.1125");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("-0.05625, -0.03516, -0.03516");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("-0.07734, -0.03516, 0.007031");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.26, 0.3558, 0.6799", \
              "0.2983, 0.3943, 0.7183", \
              "0.3429, 0.4387, 0.7628");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08583, 0.2218, 0.7083", \
              "0.08627, 0.2217, 0.7083", \
              "0.0859, 0.2217, 0.7083");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1946, 0.2568, 0.4237", \
              "0.2314, 0.2936, 0.4605", \
              "0.2761, 0.3384, 0.5054");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.06028, 0.1178, 0.3153", \
              "0.06036, 0.1177, 0.3153", \
              "0.06015, 0.118, 0.3155");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.04607, 0.04623, 0.04536", \
              "0.04574, 0.04588, 0.04483", \
              "0.04719, 0.04733, 0.04615");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.04099, 0.04111, 0.04112", \
              "0.04049, 0.04055, 0.04055", \
              "0.04231, 0.04238, 0.04237");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 15.45;
      leakage_power () {
        value : 10.1;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.55;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.13;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.09;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.16;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.17;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.78;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.6;
        when : "CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
      }
      pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
      }
      pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
      }
      pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
      }
      pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
      }
      pin ("CLK") {
        direction : "input";
        clock : "true";
        capacitance : 0.007678;
        rise_capacitance : 0.007689;
        fall_capacitance : 0.007668;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01789, 0.01755, 0.021");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.04682, 0.04682, 0.05251");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2188"); }
          fall_constraint ("scalar") { values ("0.2419"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002007;
        rise_capacitance : 0.002274;
        fall_capacitance : 0.001739;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.1969, 0.1547, 0.1969");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.2812, 0.2602, 0.2602");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("-0.09844, -0.07734, -0.07734");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("-0.1828, -0.1406, -0.1406");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1252, 0.2222, 0.5456", \
              "0.1593, 0.257, 0.5806", \
              "0.2035, 0.3036, 0.6282");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08413, 0.2057, 0.5723", \
              "0.08535, 0.2062, 0.5724", \
              "0.09591, 0.21, 0.5733");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1779, 0.2555, 0.5113", \
              "0.2036, 0.2813, 0.5372", \
              "0.2318, 0.3098, 0.5662");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.05919, 0.1581, 0.5105", \
              "0.05935, 0.1584, 0.5106", \
              "0.06035, 0.1587, 0.5111");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.04559, 0.04599, 0.04811", \
              "0.04596, 0.04624, 0.0484", \
              "0.05198, 0.05214, 0.05427");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.03969, 0.04016, 0.04035", \
              "0.03918, 0.0396, 0.03976", \
              "0.04274, 0.04328, 0.0435");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_leakage_power : 1.294;
      leakage_power () {
        value : 1.151;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.534;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.529;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.151;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.151;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.534;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.149;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.151;
        when : "CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
      }
      pg_pin ("VGND") {
        pg_type : "primary_ground";
        related_bias_pin : "VNB";
        voltage_name : "VGND";
      }
      pg_pin ("VNB") {
        pg_type : "pwell";
        physical_connection : "device_layer";
        voltage_name : "VNB";
      }
      pg_pin ("VPB") {
        pg_type : "nwell";
        physical_connection : "device_layer";
        voltage_name : "VPB";
      }
      pg_pin ("VPWR") {
        pg_type : "primary_power";
        related_bias_pin : "VPB";
        voltage_name : "VPWR";
      }
      pin ("CLK") {
        direction : "input";
        clock : "true";
        capacitance : 0.002426;
        rise_capacitance : 0.00243;
        fall_capacitance : 0.002422;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01806, 0.01802, 0.0199");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02382, 0.02372, 0.02654");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.1956"); }
          fall_constraint ("scalar") { values ("0.1492"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007018;
        rise_capacitance : 0.00767;
        fall_capacitance : 0.006366;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.04922, 0.007031, -0.01406");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.1125, 0.07031, 0.07031");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.04922, 0.07031, 0.07031");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.15, 0.6");
            values("-0.03516, -0.01406, -0.03516");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2073, 0.3042, 0.6281", \
              "0.2448, 0.3415, 0.6654", \
              "0.2859, 0.3828, 0.7066");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07504, 0.2076, 0.6926", \
              "0.07506, 0.2074, 0.6926", \
              "0.07528, 0.2075, 0.6926");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1622, 0.2247, 0.3923", \
              "0.1987, 0.2612, 0.4287", \
              "0.2393, 0.3019, 0.4694");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.04886, 0.1088, 0.3095", \
              "0.04784, 0.1087, 0.3094", \
              "0.04916, 0.1091, 0.3096");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.03766, 0.03786, 0.03971", \
              "0.03786, 0.03795, 0.03974", \
              "0.04029, 0.04048, 0.04213");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.03719, 0.03759, 0.03893", \
              "0.03688, 0.03722, 0.03858", \
              "0.0387, 0.03919, 0.04057");
          }
        }
      }
    }
}
