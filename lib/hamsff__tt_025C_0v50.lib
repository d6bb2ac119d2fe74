/* hamsff__tt_025C_0v50: hamsff flip-flops at tt_025C_0v50 (models tt, 25 C, VDD 0.50 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
 * Each search bisects 6 times over -(d+W)..2(d+W), d the CLK->Q delay at that clock slew and W
 * the two input ramps (0-100 %): resolution 3(d+W)/2^6.
 * Thresholds: delay 50 %, transition 20-80 %.  Do not edit: regenerate with make. */
library ("hamsff__tt_025C_0v50") {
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
    nom_voltage : 0.50;
    operating_conditions ("tt_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.50;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_0v50";
    default_max_transition : 15000;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    voltage_map ("VPWR", 0.50);
    voltage_map ("VPB", 0.50);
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
      cell_leakage_power : 0.01711;
      leakage_power () {
        value : 0.02118;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02267;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02132;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01222;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.006871;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0174;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01402;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02014;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01432;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01337;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02131;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01839;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02144;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01869;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01324;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02145;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01442;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02159;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01474;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01342;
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
        capacitance : 0.001739;
        rise_capacitance : 0.001735;
        fall_capacitance : 0.001743;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001795, 0.001613, 0.001958");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002623, 0.002601, 0.002807");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("315.3"); }
          fall_constraint ("scalar") { values ("475.8"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001649;
        rise_capacitance : 0.001658;
        fall_capacitance : 0.001641;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("703.4, -679.9");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("699.3, -1755");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-486.5, 1001");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-397.6, 2080");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.00371;
        rise_capacitance : 0.00369;
        fall_capacitance : 0.00373;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-581.1, -2887");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("795.1, 3183");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004092;
        rise_capacitance : 0.003986;
        fall_capacitance : 0.004198;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("608.1, -2306");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-212.8, 2655");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("446.9, 540.5, 867.4", \
              "949.3, 1042, 1367", \
              "3069, 3155, 3481");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("101.9, 225.8, 708", \
              "106.1, 224.8, 707.6", \
              "128, 228.5, 707.9");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("381, 529.2, 1048", \
              "870.1, 1018, 1536", \
              "2954, 3113, 3632");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("126.2, 303.9, 968.4", \
              "120.6, 305.2, 969.2", \
              "147.8, 306.4, 970.1");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("343.4, 495.3, 1011", \
              "744, 894.4, 1410", \
              "1908, 2123, 2647");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("124.8, 301.5, 969.2", \
              "121.3, 300.4, 968.8", \
              "256.6, 384.2, 983.6");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("79.36, 176.7, 503.9", \
              "428.4, 610.8, 948.6", \
              "897.6, 1846, 3120");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("77.62, 218.5, 709.4", \
              "300, 326.5, 712.4", \
              "1399, 1704, 1891");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001706, 0.001732, 0.001692", \
              "0.001712, 0.001759, 0.001683", \
              "0.001664, 0.001625, 0.001559");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00174, 0.001789, 0.001727", \
              "0.001658, 0.001711, 0.001647", \
              "0.001729, 0.001686, 0.001715");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 0.03295;
      leakage_power () {
        value : 0.03406;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03408;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03423;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02343;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01277;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03853;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03832;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03531;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03842;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01357;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03799;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04198;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03824;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04209;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01716;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03818;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04223;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03849;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04234;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01749;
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
        capacitance : 0.007568;
        rise_capacitance : 0.007568;
        fall_capacitance : 0.007569;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001312, 0.001248, 0.001617");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.003193, 0.003187, 0.003607");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("498.3"); }
          fall_constraint ("scalar") { values ("387.6"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001679;
        rise_capacitance : 0.001819;
        fall_capacitance : 0.001539;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("738.4, -508.7");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("736.2, -601.4");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-608.2, 1049");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-539.6, 1135");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01041;
        rise_capacitance : 0.01032;
        fall_capacitance : 0.0105;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("823.6, 39.11");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-710, 586.9");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004265;
        rise_capacitance : 0.004173;
        fall_capacitance : 0.004357;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("544.2, -1702");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-320.1, 2149");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("302.3, 400.9, 725.5", \
              "753.4, 854, 1179", \
              "2719, 2894, 3237");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("117.7, 232.3, 710.9", \
              "114.3, 235.8, 711.3", \
              "286.3, 337.6, 731.7");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("395.2, 632, 1450", \
              "862.6, 1099, 1918", \
              "2811, 3035, 3866");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("175.8, 472.2, 1507", \
              "170.9, 471.1, 1507", \
              "208.9, 472.9, 1507");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("269.9, 507.2, 1326", \
              "660.5, 898.9, 1717", \
              "1423, 1697, 2520");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("170.5, 468.6, 1507", \
              "185.4, 470.2, 1507", \
              "251.9, 509.9, 1512");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("84.43, 183.5, 511.2", \
              "445.9, 619.7, 955.3", \
              "996.1, 1893, 3136");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("84.04, 226, 716.7", \
              "293.6, 328.7, 719.5", \
              "1397, 1695, 1887");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00232, 0.002343, 0.002337", \
              "0.001947, 0.002043, 0.00203", \
              "0.002346, 0.002331, 0.002404");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001462, 0.001484, 0.001465", \
              "0.001323, 0.00134, 0.001316", \
              "0.001442, 0.001439, 0.001435");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 0.01962;
      leakage_power () {
        value : 0.02104;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0253;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02134;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02205;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01062;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0253;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02104;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02176;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02134;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.006831;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02104;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0253;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02134;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0256;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01098;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02104;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02104;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02134;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02134;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.006724;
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
        capacitance : 0.001744;
        rise_capacitance : 0.001745;
        fall_capacitance : 0.001743;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001239, 0.00105, 0.00153");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001683, 0.001753, 0.001945");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("319.7"); }
          fall_constraint ("scalar") { values ("335.4"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005969;
        rise_capacitance : 0.006004;
        fall_capacitance : 0.005935;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("675.3, -1578");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("588.4, -483.9");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("500.2, 2252");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-29.36, 1158");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.003837;
        rise_capacitance : 0.003767;
        fall_capacitance : 0.003908;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("587.2, -1578");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-469.8, 2252");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004169;
        rise_capacitance : 0.004061;
        fall_capacitance : 0.004277;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("411.9, -2126");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("411.9, 2800");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("364.1, 462.5, 787.2", \
              "857.3, 954.8, 1280", \
              "2758, 2856, 3178");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("110.6, 229.9, 707.2", \
              "108.4, 228.5, 708.2", \
              "136.6, 231.5, 708.6");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("319, 466.3, 982.7", \
              "803.2, 950.5, 1466", \
              "2700, 2856, 3380");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("131.8, 302.6, 972.7", \
              "119.1, 306.5, 972.9", \
              "153.3, 308.9, 974.4");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("329.9, 479.7, 996.5", \
              "756.6, 906, 1421", \
              "1995, 2205, 2729");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("126, 303.8, 969.4", \
              "117.1, 306.3, 969.2", \
              "252.5, 382.8, 982.7");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("80.58, 179.2, 505.2", \
              "431.7, 612.4, 949.8", \
              "914.7, 1854, 3123");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("78.65, 220.5, 710.3", \
              "298.6, 326.5, 713.3", \
              "1399, 1702, 1889");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001639, 0.001696, 0.001641", \
              "0.001623, 0.001632, 0.001563", \
              "0.001794, 0.001769, 0.001729");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002061, 0.002103, 0.002084", \
              "0.002019, 0.00204, 0.002049", \
              "0.00197, 0.001953, 0.002053");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 0.01313;
      leakage_power () {
        value : 0.01279;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.016;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01278;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01051;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01307;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0153;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01321;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01134;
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
        capacitance : 0.001964;
        rise_capacitance : 0.001962;
        fall_capacitance : 0.001966;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001481, 0.001213, 0.001708");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002037, 0.002076, 0.002314");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("263.9"); }
          fall_constraint ("scalar") { values ("359.8"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001717;
        rise_capacitance : 0.001723;
        fall_capacitance : 0.00171;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("593.9, -552");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("638.7, -1545");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-527.6, 1187");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-386, 2192");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("394.6, 483.7, 808.6", \
              "885.1, 974.5, 1300", \
              "2868, 2960, 3285");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("105.6, 222, 708.1", \
              "104.5, 223.4, 708.5", \
              "122.7, 226.2, 709.6");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("294.8, 360.5, 572.4", \
              "778.4, 842.9, 1053", \
              "2731, 2808, 3020");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("75.34, 143.5, 439.6", \
              "68.03, 141.8, 438.2", \
              "116.7, 155, 440.7");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001861, 0.001899, 0.001825", \
              "0.001808, 0.00185, 0.001789", \
              "0.001729, 0.001646, 0.001687");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001416, 0.001453, 0.001432", \
              "0.001217, 0.001228, 0.001207", \
              "0.001266, 0.001243, 0.001252");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 0.02776;
      leakage_power () {
        value : 0.02567;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02585;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02583;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02578;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02965;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02961;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02984;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02986;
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
        capacitance : 0.006467;
        rise_capacitance : 0.006465;
        fall_capacitance : 0.006469;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001299, 0.001201, 0.001575");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002913, 0.002986, 0.003414");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("355.1"); }
          fall_constraint ("scalar") { values ("340.6"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001629;
        rise_capacitance : 0.001786;
        fall_capacitance : 0.001472;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("694.5, -319.1");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("767.6, -486.5");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-560.9, 1155");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-507.5, 767.6");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("199.3, 292.9, 617.6", \
              "646.2, 750, 1073", \
              "2415, 2605, 2955");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("90.4, 215.8, 702.3", \
              "115.7, 220.1, 701.9", \
              "308.5, 347.9, 730.1");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("324.9, 472.8, 988.6", \
              "792.5, 941.2, 1456", \
              "2707, 2860, 3377");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("104.2, 296.7, 963.4", \
              "107, 296.6, 963.6", \
              "126.5, 295.2, 964");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001652, 0.001676, 0.001623", \
              "0.001518, 0.001523, 0.001462", \
              "0.002004, 0.001884, 0.001762");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001483, 0.001536, 0.001519", \
              "0.001388, 0.001413, 0.001405", \
              "0.001476, 0.001494, 0.001516");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_leakage_power : 0.01439;
      leakage_power () {
        value : 0.0128;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01706;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01706;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01279;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0128;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01706;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0128;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0128;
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
        capacitance : 0.001957;
        rise_capacitance : 0.00196;
        fall_capacitance : 0.001955;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.00124, 0.001071, 0.001532");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001605, 0.001674, 0.001839");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("242.7"); }
          fall_constraint ("scalar") { values ("202.8"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005999;
        rise_capacitance : 0.00612;
        fall_capacitance : 0.005879;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("562.5, -1510");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("537, -902");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("537, 1819");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-28.12, 1764");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("293.8, 383.2, 708.1", \
              "787.6, 879.8, 1204", \
              "2664, 2757, 3082");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("86.41, 203.7, 690.5", \
              "78.07, 201.7, 689.8", \
              "98.07, 204.1, 689.9");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("236.3, 301.6, 510.6", \
              "724.4, 790.1, 999.4", \
              "2582, 2664, 2874");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("64.23, 132.3, 426.5", \
              "56.44, 129.8, 428.3", \
              "96.84, 139.2, 430.8");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001251, 0.001233, 0.001201", \
              "0.001225, 0.001219, 0.001163", \
              "0.001375, 0.001345, 0.001353");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00137, 0.001406, 0.001454", \
              "0.001196, 0.001206, 0.001224", \
              "0.001186, 0.001228, 0.001254");
          }
        }
      }
    }
}
