/* hamsff__tt_025C_1v80: hamsff flip-flops at tt_025C_1v80 (models tt, 25 C, VDD 1.80 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
 * Each search bisects 6 times over -(d+W)..2(d+W), d the CLK->Q delay at that clock slew and W
 * the two input ramps (0-100 %): resolution 3(d+W)/2^6.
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
        index_1 ("1, 2");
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
    cell ("hamsff__dfbbp_c2mos_1") {
      area : 55.05;
      cell_leakage_power : 28.65;
      leakage_power () {
        value : 8.323;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.16;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.35;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 42.89;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 69.68;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 31.85;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.83;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.34;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.03;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 54.48;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.19;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.71;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.955;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.74;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 46.06;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.499;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.41;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.278;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.4;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 47.81;
        when : "CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
        clear : "RESET_B'";
        preset : "SET_B'";
        clear_preset_var1 : H;
        clear_preset_var2 : L;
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
        capacitance : 0.002231;
        rise_capacitance : 0.00223;
        fall_capacitance : 0.002233;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02539, 0.02514, 0.02681");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.03724, 0.03722, 0.03985");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2135"); }
          fall_constraint ("scalar") { values ("0.3262"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002123;
        rise_capacitance : 0.002121;
        fall_capacitance : 0.002126;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1167, 0.05758");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.2254, 0.1595");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.06859, 0.02217");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.07424, 0.05758");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.00468;
        rise_capacitance : 0.004662;
        fall_capacitance : 0.004698;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.2015, -0.2901");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.2439, 0.3357");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005083;
        rise_capacitance : 0.004982;
        fall_capacitance : 0.005183;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.04899, -0.04649");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1078, 0.2282");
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
            values("0.299, 0.3955, 0.7196", \
              "0.3406, 0.4371, 0.7613", \
              "0.4039, 0.5004, 0.8246");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08703, 0.221, 0.7053", \
              "0.08674, 0.2209, 0.7053", \
              "0.08655, 0.2208, 0.7053");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2538, 0.3437, 0.6047", \
              "0.2931, 0.3831, 0.6441", \
              "0.3542, 0.4444, 0.7055");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08171, 0.1783, 0.5191", \
              "0.08218, 0.1781, 0.5192", \
              "0.08259, 0.1784, 0.5193");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("2.006, 0.329, 0.592", \
              "2, 0.3732, 0.6364", \
              "1.998, 0.4999, 0.7644");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09772, 1.793, 0.5194", \
              "0.1033, 1.74, 0.5193", \
              "0.1056, 1.614, 0.5202");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07194, 0.1682, 0.4925", \
              "0.1245, 0.2189, 0.5432", \
              "0.2434, 0.3901, 0.723");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08827, 0.2297, 0.6282", \
              "0.1004, 0.2296, 0.6282", \
              "0.192, 0.309, 0.6367");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02352, 0.0237, 0.02277", \
              "0.02358, 0.02374, 0.02266", \
              "0.02346, 0.0236, 0.02227");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02406, 0.02428, 0.02437", \
              "0.02391, 0.02415, 0.02424", \
              "0.02393, 0.02407, 0.02424");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 51.15;
      leakage_power () {
        value : 19.06;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.48;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.57;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 60.8;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 131.7;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.75;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.21;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 62.39;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.83;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 169.1;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.1;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.32;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.89;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.12;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 161.3;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.1;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 19.81;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.39;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 19.52;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 167.7;
        when : "CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
        clear : "RESET_B'";
        preset : "SET_B'";
        clear_preset_var1 : H;
        clear_preset_var2 : L;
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
        capacitance : 0.009033;
        rise_capacitance : 0.009042;
        fall_capacitance : 0.009023;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01828, 0.01787, 0.02133");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.05091, 0.05086, 0.05642");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2565"); }
          fall_constraint ("scalar") { values ("0.2565"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002071;
        rise_capacitance : 0.002316;
        fall_capacitance : 0.001826;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.2244, 0.2135");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.268, 0.2728");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.1478, -0.0643");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.1898, -0.1225");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01237;
        rise_capacitance : 0.01227;
        fall_capacitance : 0.01248;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.2244, 0.2135");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.164, -0.1225");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005254;
        rise_capacitance : 0.005159;
        fall_capacitance : 0.00535;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.0462, 0.003119");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.07392, 0.138");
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
            values("0.1673, 0.2689, 0.5931", \
              "0.1952, 0.2969, 0.6213", \
              "0.2461, 0.351, 0.6766");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09801, 0.2237, 0.5961", \
              "0.09861, 0.2239, 0.5961", \
              "0.1076, 0.2286, 0.5972");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2028, 0.3081, 0.6646", \
              "0.2291, 0.3345, 0.6912", \
              "0.2593, 0.365, 0.7217");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09112, 0.2339, 0.735", \
              "0.09107, 0.2338, 0.735", \
              "0.09165, 0.2339, 0.7349");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1524, 0.2593, 0.6167", \
              "0.2036, 0.3111, 0.6691", \
              "0.3251, 0.4346, 0.794");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08727, 0.2317, 0.732", \
              "0.0877, 0.2319, 0.732", \
              "0.09387, 0.234, 0.7325");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08017, 0.1778, 0.5038", \
              "0.1327, 0.2288, 0.5546", \
              "0.2609, 0.4024, 0.7341");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.102, 0.2322, 0.6036", \
              "0.1115, 0.2318, 0.6035", \
              "0.2056, 0.3059, 0.611");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.03801, 0.03809, 0.0396", \
              "0.03747, 0.03753, 0.03906", \
              "0.03905, 0.03892, 0.04051");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02067, 0.02084, 0.02092", \
              "0.0203, 0.02044, 0.02048", \
              "0.02026, 0.02048, 0.02059");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 16.88;
      leakage_power () {
        value : 1.912;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.294;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.96;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.47;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 49.07;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.289;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.912;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.19;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.963;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 74.1;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.912;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.294;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.946;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.812;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 71.6;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.909;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.912;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.905;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.957;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 71.25;
        when : "CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
        clear : "RESET_B'";
        preset : "SET_B'";
        clear_preset_var1 : H;
        clear_preset_var2 : L;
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
        capacitance : 0.002233;
        rise_capacitance : 0.002237;
        fall_capacitance : 0.002229;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01825, 0.01803, 0.0199");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02515, 0.02486, 0.02779");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2396"); }
          fall_constraint ("scalar") { values ("0.1622"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007196;
        rise_capacitance : 0.007788;
        fall_capacitance : 0.006604;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.07917, 0.03013");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1277, 0.06106");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.04562, 0.1287");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.03958, -0.03832");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.004812;
        rise_capacitance : 0.004736;
        fall_capacitance : 0.004888;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.04948, -0.03832");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.01979, 0.09859");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005157;
        rise_capacitance : 0.00506;
        fall_capacitance : 0.005253;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.03649, -0.1419");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1277, 0.2641");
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
            values("0.2476, 0.35, 0.6748", \
              "0.2853, 0.3877, 0.7125", \
              "0.3289, 0.4313, 0.7561");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09836, 0.2321, 0.709", \
              "0.09826, 0.2321, 0.7091", \
              "0.09836, 0.2321, 0.709");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2108, 0.3006, 0.563", \
              "0.2474, 0.3372, 0.5996", \
              "0.2909, 0.3806, 0.643");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08203, 0.1808, 0.5229", \
              "0.08188, 0.1805, 0.5229", \
              "0.08173, 0.1808, 0.5229");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2021, 0.2951, 0.5581", \
              "0.2544, 0.3475, 0.6106", \
              "0.399, 0.4968, 0.7622");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08532, 0.1801, 0.5204", \
              "0.08517, 0.18, 0.5204", \
              "0.09606, 0.1865, 0.5218");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07272, 0.1697, 0.4939", \
              "0.1253, 0.2205, 0.5446", \
              "0.245, 0.392, 0.7243");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08949, 0.2327, 0.6438", \
              "0.1016, 0.2324, 0.6438", \
              "0.1935, 0.3119, 0.6521");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02519, 0.02547, 0.02677", \
              "0.02542, 0.02571, 0.02688", \
              "0.02598, 0.02621, 0.02726");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02899, 0.02941, 0.03134", \
              "0.02882, 0.02924, 0.03118", \
              "0.02881, 0.02918, 0.03121");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 21.9;
      leakage_power () {
        value : 7.42;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.19;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 36.89;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.1;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.601;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.21;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.96;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.83;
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
        capacitance : 0.002455;
        rise_capacitance : 0.002458;
        fall_capacitance : 0.002452;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02215, 0.02176, 0.02346");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.03009, 0.03007, 0.03294");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.1738"); }
          fall_constraint ("scalar") { values ("0.2571"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002195;
        rise_capacitance : 0.002192;
        fall_capacitance : 0.002198;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1102, 0.09258");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1948, 0.1524");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.05928, -0.04877");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.07014, 0.02397");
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
            values("0.2621, 0.358, 0.6821", \
              "0.3006, 0.3965, 0.7205", \
              "0.3455, 0.4414, 0.7656");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08707, 0.2228, 0.7093", \
              "0.08734, 0.2229, 0.7093", \
              "0.08701, 0.2228, 0.7093");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1965, 0.2587, 0.4257", \
              "0.2334, 0.2956, 0.4626", \
              "0.2785, 0.3408, 0.5079");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.06103, 0.1184, 0.3158", \
              "0.06089, 0.1182, 0.316", \
              "0.06123, 0.1187, 0.3161");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02437, 0.02453, 0.02362", \
              "0.02442, 0.02456, 0.02349", \
              "0.02418, 0.02431, 0.02311");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.01919, 0.01931, 0.01931", \
              "0.01911, 0.01914, 0.01913", \
              "0.01918, 0.01924, 0.01923");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 15.64;
      leakage_power () {
        value : 10.04;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.76;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.32;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.17;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.33;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.84;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.55;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 19.1;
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
        capacitance : 0.007752;
        rise_capacitance : 0.007762;
        fall_capacitance : 0.007742;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01804, 0.01768, 0.02111");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.04723, 0.04719, 0.05286");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.213"); }
          fall_constraint ("scalar") { values ("0.2299"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002024;
        rise_capacitance : 0.002291;
        fall_capacitance : 0.001758;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1819, 0.2402");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.2954, 0.303");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.08439, -0.02988");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.174, -0.09217");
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
            values("0.1259, 0.223, 0.5464", \
              "0.1601, 0.2578, 0.5814", \
              "0.2046, 0.3047, 0.6293");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08466, 0.2063, 0.5731", \
              "0.08589, 0.2068, 0.5731", \
              "0.09635, 0.2106, 0.5741");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1791, 0.2568, 0.5125", \
              "0.2048, 0.2825, 0.5384", \
              "0.2334, 0.3113, 0.5678");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.05973, 0.1585, 0.5109", \
              "0.05958, 0.1587, 0.5109", \
              "0.06068, 0.1591, 0.5115");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02803, 0.02839, 0.03053", \
              "0.02869, 0.02898, 0.03114", \
              "0.03128, 0.03145, 0.03357");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02197, 0.02244, 0.02263", \
              "0.0218, 0.02222, 0.02238", \
              "0.02191, 0.02244, 0.02266");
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
        capacitance : 0.002447;
        rise_capacitance : 0.002451;
        fall_capacitance : 0.002443;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01822, 0.01818, 0.02004");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.024, 0.0239, 0.02672");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.1843"); }
          fall_constraint ("scalar") { values ("0.1394"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007063;
        rise_capacitance : 0.007735;
        fall_capacitance : 0.006392;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.046, -0.009006");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1114, 0.1082");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.03977, 0.1082");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.0368, -0.009006");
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
            values("0.2086, 0.3055, 0.6293", \
              "0.2461, 0.3428, 0.6667", \
              "0.2875, 0.3844, 0.7082");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07533, 0.2081, 0.693", \
              "0.07566, 0.208, 0.693", \
              "0.07561, 0.208, 0.6931");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1631, 0.2258, 0.3934", \
              "0.1997, 0.2623, 0.4299", \
              "0.2407, 0.3033, 0.471");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.04898, 0.1093, 0.3098", \
              "0.04824, 0.1091, 0.3097", \
              "0.04961, 0.1094, 0.3099");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.01975, 0.01996, 0.02177", \
              "0.01991, 0.02009, 0.02186", \
              "0.02053, 0.02074, 0.02237");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.01934, 0.01973, 0.02107", \
              "0.01906, 0.01941, 0.02076", \
              "0.019, 0.0195, 0.02088");
          }
        }
      }
    }
}
