/* hamsff__ss_100C_1v60: hamsff flip-flops at ss_100C_1v60 (models ss, 100 C, VDD 1.60 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
 * Thresholds: delay 50 %, transition 20-80 %.  Do not edit: regenerate with make. */
library ("hamsff__ss_100C_1v60") {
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
    nom_temperature : 100;
    nom_voltage : 1.60;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.60;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_100C_1v60";
    default_max_transition : 3.0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    voltage_map ("VPWR", 1.60);
    voltage_map ("VPB", 1.60);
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
      cell_leakage_power : 19.15;
      leakage_power () {
        value : 10.47;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.11;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.86;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.68;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.92;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.13;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.04;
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
        capacitance : 0.002396;
        rise_capacitance : 0.002405;
        fall_capacitance : 0.002388;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01748, 0.01724, 0.01883");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02365, 0.02364, 0.02578");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2984"); }
          fall_constraint ("scalar") { values ("0.3911"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002147;
        rise_capacitance : 0.002156;
        fall_capacitance : 0.002138;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.1828, 0.1406, 0.09844");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.3094, 0.225, 0.05625");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("-0.1125, -0.07031, -0.02813");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("-0.1125, -0.02813, 0.09844");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3973, 0.5208, 0.935", \
              "0.4876, 0.611, 1.025", \
              "0.635, 0.7589, 1.173");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.119, 0.285, 0.8982", \
              "0.1189, 0.285, 0.8982", \
              "0.119, 0.2846, 0.8982");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3038, 0.3969, 0.6522", \
              "0.3923, 0.4853, 0.7405", \
              "0.5392, 0.6329, 0.8887");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.09379, 0.1812, 0.4933", \
              "0.0926, 0.1809, 0.4932", \
              "0.0944, 0.1813, 0.4935");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.03704, 0.0372, 0.03729", \
              "0.03682, 0.03701, 0.03709", \
              "0.03819, 0.03838, 0.03841");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.03333, 0.03336, 0.03344", \
              "0.03275, 0.03279, 0.03284", \
              "0.03438, 0.0345, 0.03458");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 22.21;
      leakage_power () {
        value : 18.38;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.45;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.37;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.92;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.62;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.44;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.49;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.99;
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
        capacitance : 0.007591;
        rise_capacitance : 0.007618;
        fall_capacitance : 0.007564;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01448, 0.01431, 0.01716");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.03721, 0.03715, 0.04133");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.3448"); }
          fall_constraint ("scalar") { values ("0.3448"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001997;
        rise_capacitance : 0.002266;
        fall_capacitance : 0.001728;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.3094, 0.2672, 0.2672");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.4781, 0.3937, 0.3094");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("-0.1969, -0.1125, -0.07031");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("-0.2812, -0.2391, -0.1547");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1952, 0.3208, 0.7337", \
              "0.2777, 0.4052, 0.8185", \
              "0.4263, 0.5621, 0.9778");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1164, 0.2766, 0.7782", \
              "0.1194, 0.2781, 0.7782", \
              "0.1419, 0.2886, 0.7808");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2918, 0.4212, 0.8523", \
              "0.3586, 0.4878, 0.9189", \
              "0.479, 0.6096, 1.041");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1014, 0.2679, 0.8605", \
              "0.1012, 0.2679, 0.8604", \
              "0.1028, 0.2687, 0.8612");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.03658, 0.0368, 0.03779", \
              "0.03648, 0.03637, 0.03738", \
              "0.04155, 0.04159, 0.04258");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.03227, 0.03269, 0.03278", \
              "0.03168, 0.03197, 0.03206", \
              "0.03447, 0.03488, 0.0351");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_leakage_power : 7.582;
      leakage_power () {
        value : 6.747;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.981;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.98;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.738;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.747;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.982;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.744;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.741;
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
        capacitance : 0.002387;
        rise_capacitance : 0.002399;
        fall_capacitance : 0.002375;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.0145, 0.01441, 0.01607");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01863, 0.01858, 0.02074");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2984"); }
          fall_constraint ("scalar") { values ("0.2057"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.006921;
        rise_capacitance : 0.007649;
        fall_capacitance : 0.006194;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.1406, 0.01406, -0.07031");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.1828, 0.09844, 0.05625");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.05625, 0.09844, 0.1828");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 0.3, 1.2");
            values("-0.07031, -0.02813, 0.01406");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3094, 0.4344, 0.8475", \
              "0.3977, 0.5225, 0.9357", \
              "0.537, 0.6622, 1.075");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1036, 0.2669, 0.8776", \
              "0.1026, 0.2671, 0.8778", \
              "0.1039, 0.2667, 0.8776");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2511, 0.3451, 0.601", \
              "0.3379, 0.4316, 0.6871", \
              "0.4748, 0.5693, 0.8254");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.07562, 0.168, 0.4831", \
              "0.07374, 0.1673, 0.4831", \
              "0.07722, 0.1684, 0.4834");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.03087, 0.03074, 0.03199", \
              "0.03065, 0.03076, 0.03197", \
              "0.03286, 0.03301, 0.03421");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02985, 0.03024, 0.03107", \
              "0.02972, 0.02992, 0.03073", \
              "0.0313, 0.03162, 0.03241");
          }
        }
      }
    }
}
