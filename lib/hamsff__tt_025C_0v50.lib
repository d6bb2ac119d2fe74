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
        value : 0.00687;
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
        value : 0.01336;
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
        value : 0.01473;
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
        fall_capacitance : 0.001744;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001795, 0.001614, 0.001958");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002624, 0.002602, 0.002808");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("315.3"); }
          fall_constraint ("scalar") { values ("475.9"); }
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
            values("703.4, -680.1");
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
            values("-397.6, 2079");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.003709;
        rise_capacitance : 0.00369;
        fall_capacitance : 0.003728;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-581.1, -2888");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("795.2, 3183");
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
            values("608.1, -2307");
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
            values("447, 540.6, 867.4", \
              "949.4, 1042, 1367", \
              "3069, 3155, 3481");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("101.9, 225.7, 707.9", \
              "106.2, 224.8, 707.6", \
              "128, 228.5, 707.9");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("381.1, 529.3, 1048", \
              "870.2, 1018, 1536", \
              "2954, 3114, 3633");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("126.1, 303.9, 968.4", \
              "120.6, 305.2, 969.2", \
              "147.9, 306.4, 970.1");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("343.7, 495.6, 1011", \
              "744.8, 895.2, 1411", \
              "1908, 2123, 2647");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("123.4, 302.9, 969.3", \
              "120.6, 300.3, 968.8", \
              "250.4, 383.5, 983.7");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("79.37, 176.7, 503.9", \
              "428.4, 610.8, 948.6", \
              "897.7, 1846, 3120");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("77.63, 218.6, 709.5", \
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
            values("0.001706, 0.001733, 0.001693", \
              "0.001713, 0.001759, 0.001683", \
              "0.001664, 0.001625, 0.001559");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001741, 0.001789, 0.001728", \
              "0.001658, 0.001712, 0.001648", \
              "0.00173, 0.001686, 0.001716");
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
        value : 0.03833;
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
        value : 0.038;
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
        capacitance : 0.007571;
        rise_capacitance : 0.007571;
        fall_capacitance : 0.007572;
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
            values("0.00319, 0.003186, 0.003607");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("498.2"); }
          fall_constraint ("scalar") { values ("387.6"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001678;
        rise_capacitance : 0.001819;
        fall_capacitance : 0.001538;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("738.4, -508.6");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("735.6, -600.1");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-607.7, 1050");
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
            values("823.6, 39.23");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-710, 587.1");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004266;
        rise_capacitance : 0.004174;
        fall_capacitance : 0.004357;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("543.7, -1700");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-319.8, 2150");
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
            values("302.2, 400.9, 725.4", \
              "753.3, 853.9, 1179", \
              "2719, 2894, 3237");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("117.6, 232.3, 710.9", \
              "114.3, 235.8, 711.3", \
              "286.3, 337.6, 731.7");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("393.4, 630.3, 1449", \
              "860.6, 1097, 1916", \
              "2808, 3033, 3864");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("178.3, 471.8, 1507", \
              "171.7, 471.2, 1507", \
              "208.3, 473.9, 1508");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("267, 504.5, 1323", \
              "656.7, 897.3, 1714", \
              "1417, 1691, 2514");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("170.8, 469.1, 1507", \
              "185.3, 471, 1507", \
              "249.3, 510.5, 1512");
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
              "445.9, 619.6, 955.3", \
              "996, 1893, 3136");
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
            values("0.002325, 0.002342, 0.002337", \
              "0.001947, 0.002043, 0.00203", \
              "0.002345, 0.00233, 0.002403");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001439, 0.001461, 0.001444", \
              "0.001304, 0.001321, 0.001295", \
              "0.001425, 0.00142, 0.001416");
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
        value : 0.02206;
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
        value : 0.006725;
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
        rise_capacitance : 0.001746;
        fall_capacitance : 0.001743;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001238, 0.00105, 0.00153");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001683, 0.001753, 0.001945");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("319.6"); }
          fall_constraint ("scalar") { values ("335.4"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005969;
        rise_capacitance : 0.006003;
        fall_capacitance : 0.005934;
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
            values("588.4, -483.8");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("500.1, 2252");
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
        rise_capacitance : 0.003766;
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
        capacitance : 0.004168;
        rise_capacitance : 0.004061;
        fall_capacitance : 0.004276;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("411.9, -2125");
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
            values("364, 462.4, 787.1", \
              "857.2, 954.7, 1280", \
              "2758, 2856, 3178");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("110.5, 229.8, 707.1", \
              "108.4, 228.4, 708.2", \
              "136.6, 231.4, 708.6");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("318.9, 466.1, 982.5", \
              "803.1, 950.3, 1466", \
              "2700, 2856, 3380");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("131.8, 302.6, 972.7", \
              "119, 306.5, 972.9", \
              "153.2, 308.8, 974.3");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("329.8, 479.6, 996.4", \
              "756.5, 905.8, 1421", \
              "1994, 2205, 2728");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("125.9, 303.7, 969.4", \
              "117, 306.3, 969.2", \
              "252.6, 382.8, 982.7");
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
              "914.6, 1854, 3123");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("78.64, 220.5, 710.3", \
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
              "0.001623, 0.001632, 0.001564", \
              "0.001794, 0.001769, 0.001729");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00206, 0.002102, 0.002084", \
              "0.002018, 0.002039, 0.002048", \
              "0.001969, 0.001952, 0.002052");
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
        fall_capacitance : 0.001967;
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
          fall_constraint ("scalar") { values ("359.5"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001716;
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
            values("638.5, -1545");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-527.4, 1187");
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
            values("294.2, 360, 571.8", \
              "778.4, 842.9, 1053", \
              "2731, 2808, 3020");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("77.19, 143.4, 439.2", \
              "68.02, 141.8, 438.2", \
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
            values("0.001413, 0.001449, 0.001423", \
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
        value : 0.02584;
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
        value : 0.02983;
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
        capacitance : 0.006468;
        rise_capacitance : 0.006466;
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
            values("0.002908, 0.002986, 0.003414");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("355.1"); }
          fall_constraint ("scalar") { values ("340"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001628;
        rise_capacitance : 0.001785;
        fall_capacitance : 0.001471;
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
            values("767.2, -486");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-560.6, 1156");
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
            values("199.3, 292.8, 617.6", \
              "646.2, 750, 1073", \
              "2415, 2605, 2955");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("90.39, 215.8, 702.3", \
              "115.7, 220.1, 701.9", \
              "308.5, 347.9, 730");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("323.8, 471.7, 987.4", \
              "791.5, 940.9, 1455", \
              "2706, 2860, 3376");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("104.7, 296.5, 963.3", \
              "106.4, 294.5, 963.6", \
              "128.3, 295.8, 964");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001652, 0.001676, 0.001622", \
              "0.001518, 0.001523, 0.001462", \
              "0.002004, 0.001883, 0.001762");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001463, 0.001515, 0.001499", \
              "0.001369, 0.001394, 0.001386", \
              "0.001457, 0.001475, 0.001496");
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
        value : 0.01279;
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
        fall_capacitance : 0.001954;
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
        fall_capacitance : 0.005878;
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
            values("537, -902.1");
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
            values("86.39, 203.7, 690.5", \
              "78.07, 201.7, 689.8", \
              "98.04, 204.1, 689.9");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("236.4, 301.6, 510.6", \
              "724.5, 790.1, 999.4", \
              "2582, 2664, 2875");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("64.23, 132.3, 426.5", \
              "56.44, 129.8, 428.3", \
              "96.84, 139.3, 430.7");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001251, 0.001233, 0.001201", \
              "0.001225, 0.001218, 0.001163", \
              "0.001374, 0.001345, 0.001352");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00137, 0.001405, 0.001454", \
              "0.001196, 0.001205, 0.001224", \
              "0.001186, 0.001227, 0.001254");
          }
        }
      }
    }
}
