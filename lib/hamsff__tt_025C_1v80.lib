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
      cell_leakage_power : 28.5;
      leakage_power () {
        value : 8.326;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.16;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.29;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 42.91;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 69.4;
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
        value : 26.31;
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
        value : 27.69;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.957;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.73;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 45.87;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.503;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.39;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.279;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.4;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 45.32;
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
        capacitance : 0.002232;
        rise_capacitance : 0.00223;
        fall_capacitance : 0.002234;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.0254, 0.02515, 0.02682");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.03726, 0.03723, 0.03986");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2136"); }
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
            values("0.1167, 0.05753");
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
            values("-0.06859, 0.02213");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.07425, 0.05753");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.00468;
        rise_capacitance : 0.004661;
        fall_capacitance : 0.004698;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.2015, -0.2902");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.244, 0.3357");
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
            values("0.04899, -0.04653");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1078, 0.2281");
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
            values("0.2991, 0.3955, 0.7197", \
              "0.3406, 0.4372, 0.7614", \
              "0.404, 0.5005, 0.8247");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08705, 0.221, 0.7053", \
              "0.08677, 0.2209, 0.7053", \
              "0.08656, 0.2209, 0.7053");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2539, 0.3438, 0.6048", \
              "0.2932, 0.3832, 0.6442", \
              "0.3543, 0.4444, 0.7056");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08173, 0.1784, 0.5191", \
              "0.08219, 0.1781, 0.5192", \
              "0.08262, 0.1784, 0.5193");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("2.006, 0.329, 0.5921", \
              "2, 0.3732, 0.6364", \
              "1.998, 0.4999, 0.7645");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09785, 1.793, 0.5194", \
              "0.1035, 1.74, 0.5193", \
              "0.1059, 1.614, 0.5202");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07195, 0.1682, 0.4925", \
              "0.1245, 0.219, 0.5433", \
              "0.2435, 0.3901, 0.723");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08828, 0.2297, 0.6282", \
              "0.1004, 0.2296, 0.6283", \
              "0.192, 0.309, 0.6367");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02353, 0.0237, 0.02277", \
              "0.02358, 0.02375, 0.02266", \
              "0.02347, 0.0236, 0.02227");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02407, 0.02428, 0.02438", \
              "0.02392, 0.02415, 0.02424", \
              "0.02394, 0.02407, 0.02424");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 51.15;
      leakage_power () {
        value : 19.07;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.48;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.53;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 60.79;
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
        value : 62.37;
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
        value : 13.14;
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
        value : 22.11;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 19.72;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.44;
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
        capacitance : 0.009036;
        rise_capacitance : 0.009045;
        fall_capacitance : 0.009027;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01828, 0.01788, 0.02133");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.0509, 0.05085, 0.05641");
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
            values("-0.1478, -0.06427");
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
        rise_capacitance : 0.01226;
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
        capacitance : 0.005255;
        rise_capacitance : 0.00516;
        fall_capacitance : 0.00535;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.0462, 0.00315");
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
              "0.09861, 0.2239, 0.5962", \
              "0.1076, 0.2286, 0.5972");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2028, 0.308, 0.6646", \
              "0.229, 0.3345, 0.6912", \
              "0.2593, 0.365, 0.7217");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09112, 0.2339, 0.735", \
              "0.09107, 0.2339, 0.735", \
              "0.09165, 0.2339, 0.735");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1524, 0.2593, 0.6168", \
              "0.2036, 0.3111, 0.6691", \
              "0.3252, 0.4346, 0.794");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08727, 0.2317, 0.7321", \
              "0.0877, 0.2319, 0.7321", \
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
            values("0.08017, 0.1778, 0.5039", \
              "0.1327, 0.2288, 0.5546", \
              "0.2608, 0.4024, 0.7341");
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
            values("0.038, 0.03808, 0.0396", \
              "0.03746, 0.03752, 0.03905", \
              "0.03904, 0.03891, 0.0405");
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
      cell_leakage_power : 16.91;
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
        value : 2.888;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.47;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 49.06;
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
        value : 74.08;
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
        value : 2.955;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.808;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 71.57;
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
        value : 3.651;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.957;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 71.23;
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
            values("0.02514, 0.02486, 0.02779");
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
        capacitance : 0.007195;
        rise_capacitance : 0.007787;
        fall_capacitance : 0.006603;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.07916, 0.03018");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1277, 0.06113");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.04561, 0.1288");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.03958, -0.03828");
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
            values("0.04948, -0.03828");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.01979, 0.09863");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005156;
        rise_capacitance : 0.005059;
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
            values("0.2475, 0.3499, 0.6747", \
              "0.2853, 0.3876, 0.7125", \
              "0.3289, 0.4312, 0.756");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09834, 0.2321, 0.709", \
              "0.09825, 0.2321, 0.7091", \
              "0.09834, 0.2321, 0.7091");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2107, 0.3005, 0.5629", \
              "0.2473, 0.3371, 0.5995", \
              "0.2908, 0.3805, 0.6429");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.082, 0.1808, 0.5229", \
              "0.08186, 0.1805, 0.5229", \
              "0.08172, 0.1808, 0.5229");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.202, 0.2951, 0.5581", \
              "0.2544, 0.3475, 0.6106", \
              "0.399, 0.4967, 0.7621");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08531, 0.1801, 0.5204", \
              "0.08516, 0.18, 0.5204", \
              "0.09604, 0.1865, 0.5218");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07271, 0.1697, 0.4939", \
              "0.1253, 0.2205, 0.5446", \
              "0.245, 0.392, 0.7243");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08948, 0.2327, 0.6438", \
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
              "0.02542, 0.02571, 0.02689", \
              "0.02598, 0.02621, 0.02726");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02898, 0.0294, 0.03133", \
              "0.02881, 0.02923, 0.03116", \
              "0.0288, 0.02917, 0.0312");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 21.88;
      leakage_power () {
        value : 7.419;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.19;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 36.87;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.94;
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
        value : 28.84;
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
            values("0.02215, 0.02177, 0.02347");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.03008, 0.03007, 0.03294");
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
        fall_capacitance : 0.002197;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1102, 0.09259");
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
            values("0.2621, 0.358, 0.682", \
              "0.3006, 0.3965, 0.7205", \
              "0.3455, 0.4414, 0.7655");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08707, 0.2228, 0.7093", \
              "0.08734, 0.2228, 0.7092", \
              "0.08701, 0.2228, 0.7092");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1965, 0.2587, 0.4257", \
              "0.2334, 0.2956, 0.4626", \
              "0.2784, 0.3408, 0.5079");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.06103, 0.1184, 0.3159", \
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
            values("0.02438, 0.02453, 0.02362", \
              "0.02442, 0.02456, 0.02349", \
              "0.02418, 0.02431, 0.02311");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.01919, 0.01931, 0.01931", \
              "0.0191, 0.01914, 0.01913", \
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
        value : 14.32;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.84;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.54;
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
        capacitance : 0.007753;
        rise_capacitance : 0.007763;
        fall_capacitance : 0.007742;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01804, 0.01769, 0.02111");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.04723, 0.04719, 0.05287");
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
        rise_capacitance : 0.00229;
        fall_capacitance : 0.001757;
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
            values("-0.174, -0.09216");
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
            values("0.1259, 0.2229, 0.5464", \
              "0.1601, 0.2578, 0.5814", \
              "0.2046, 0.3047, 0.6293");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.08465, 0.2063, 0.5731", \
              "0.08588, 0.2068, 0.5731", \
              "0.09634, 0.2106, 0.574");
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
              "0.05957, 0.1587, 0.511", \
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
              "0.03128, 0.03144, 0.03356");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02197, 0.02244, 0.02262", \
              "0.02179, 0.02222, 0.02238", \
              "0.0219, 0.02244, 0.02266");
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
        capacitance : 0.002446;
        rise_capacitance : 0.00245;
        fall_capacitance : 0.002442;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01822, 0.01817, 0.02004");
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
        rise_capacitance : 0.007734;
        fall_capacitance : 0.006392;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.046, -0.009012");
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
            values("-0.0368, -0.009012");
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
            values("0.2086, 0.3055, 0.6294", \
              "0.2461, 0.3428, 0.6667", \
              "0.2875, 0.3844, 0.7082");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07532, 0.2081, 0.693", \
              "0.07565, 0.208, 0.693", \
              "0.0756, 0.208, 0.6931");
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
              "0.04823, 0.1091, 0.3097", \
              "0.04961, 0.1094, 0.3099");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.01974, 0.01995, 0.02177", \
              "0.0199, 0.02008, 0.02185", \
              "0.02053, 0.02073, 0.02236");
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
