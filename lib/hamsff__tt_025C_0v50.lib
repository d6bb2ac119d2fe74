/* hamsff__tt_025C_0v50: hamsff flip-flops at tt_025C_0v50 (models tt, 25 C, VDD 0.50 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 64 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q must not move.  Every constraint bracketed to 2.0 % of the smallest
 * CLK->Q delay; the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Not characterised here (the cell does not work at this corner): hamsff__dfbbp_c2mos_1, hamsff__dfbbp_tg_1, hamsff__dfxtp_tg_1.
 * Do not edit: regenerate with make. */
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
    default_max_transition : 2.48e+04;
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
    lu_table_template ("hamsff_del_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
        index_2 ("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
    }
    lu_table_template ("hamsff_cons_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("279, 2.63e+03, 2.48e+04");
        index_2 ("279, 2.63e+03, 2.48e+04");
    }
    lu_table_template ("hamsff_mpw_3") {
        variable_1 : related_pin_transition;
        index_1 ("279, 2.63e+03, 2.48e+04");
    }
    power_lut_template ("hamsff_pwr_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
        index_2 ("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
    }
    power_lut_template ("hamsff_pwr_7") {
        variable_1 : input_transition_time;
        index_1 ("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_footprint : "hamsff__dfbbp";
      cell_leakage_power : 0.0315;
      leakage_power () {
        value : 0.03361;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03361;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03341;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02146;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.009024;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03781;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03781;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03348;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03771;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.009097;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0376;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04172;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03739;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04162;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01306;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03767;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04179;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03741;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0417;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01308;
        when : "CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      ff ("IQ", "IQ_N") {
        clocked_on : "CLK";
        next_state : "D";
        clear : "!RESET_B";
        preset : "!SET_B";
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
        capacitance : 0.007566;
        rise_capacitance : 0.007547;
        fall_capacitance : 0.007585;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.001116, 0.001098, 0.001306, 0.001248, 0.001642, 0.002298, 0.003821");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.002636, 0.002702, 0.002864, 0.003007, 0.003265, 0.00409, 0.005767");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("566.3, 4603, 4.34e+04");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("488.2, 4603, 4.34e+04");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001843;
        rise_capacitance : 0.001844;
        fall_capacitance : 0.001842;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.00307, 0.002805, 0.002747, 0.00323, 0.003162, 0.003614, 0.004478");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.002816, 0.002779, 0.002868, 0.002944, 0.003153, 0.003574, 0.004565");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("307.1, 1547, 7985", \
              "-435.8, 817.9, 6967", \
              "-4246, -3314, 2789");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("352.5, 1159, 911.9", \
              "-435.9, 441.3, -125", \
              "-4358, -3593, -4036");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-268.9, -1511, -7691", \
              "441.4, -697, -6911", \
              "4204, 3105, -3129");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-248.5, -1087, -666", \
              "471, -454.7, 91.27", \
              "4431, 3714, 4219");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01048;
        rise_capacitance : 0.01048;
        fall_capacitance : 0.01048;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.002458, 0.002248, 0.001913, 0.002351, 0.002366, 0.002827, 0.003839");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.003722, 0.00371, 0.003903, 0.003975, 0.004259, 0.00498, 0.006565");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("366.1, 1747, 1.851e+04", \
              "-259.5, 966.6, 1.385e+04", \
              "-3819, -2694, 4935");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-333.3, -1705, -8943", \
              "276.7, -939.7, -7954", \
              "3823, 2669, -3827");
          }
        }
        timing () {
          related_pin : "RESET_B";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          fall_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("488.2, 4603, 4.34e+04");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "non_seq_setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-98.71, 770.7, 4919", \
              "-1295, -410, 3875", \
              "-7918, -6993, -2091");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "non_seq_hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("203.8, 138.8, 395.8", \
              "1345, 517.3, -2603", \
              "7943, 7124, 2210");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004179;
        rise_capacitance : 0.004191;
        fall_capacitance : 0.004167;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.0003454, 0.0002726, 0.0002893, 0.0003924, 0.0004246, 0.000512, 0.0009448");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("-0.001898, -0.0005195, 0.001627, 0.00189, 0.001952, 0.002324, 0.003172");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("77.21, 1501, 1.855e+04", \
              "-1030, 196.5, 1.57e+04", \
              "-6789, -5637, 4441");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("94.15, -964.8, -6327", \
              "1294, 206.3, -5097", \
              "6996, 5907, -142.7");
          }
        }
        timing () {
          related_pin : "SET_B";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          fall_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("527.9, 4603, 4.34e+04");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "non_seq_setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("203.8, 1345, 7943", \
              "138.8, 517.3, 7124", \
              "395.8, -2603, 2210");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "non_seq_hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-98.71, -1295, -7918", \
              "770.7, -410, -6993", \
              "4919, 3875, -2091");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0828;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("422.2, 433.4, 454.1, 493.1, 566.9, 716.2, 1016", \
              "612.5, 623.9, 644.9, 684, 757.9, 907.2, 1207", \
              "990, 1003, 1027, 1066, 1141, 1290, 1589", \
              "1684, 1701, 1733, 1783, 1864, 2014, 2313", \
              "2859, 2891, 2941, 3013, 3119, 3281, 3581", \
              "4796, 4853, 4947, 5076, 5240, 5455, 5780", \
              "8147, 8238, 8393, 8614, 8898, 9243, 9671");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("98.27, 108.7, 130.8, 181, 286.5, 509.9, 961.7", \
              "100.6, 110.7, 131.8, 181.8, 286.7, 509.8, 961.5", \
              "117.5, 124.8, 144.6, 188.1, 289.8, 510.4, 961.5", \
              "182.6, 186.7, 195.5, 229, 315.6, 519.6, 962.5", \
              "326.1, 323.2, 322.6, 335.1, 390.6, 560.9, 976.6", \
              "592.6, 592.4, 588.3, 582.6, 602.8, 704, 1053", \
              "983.4, 990.6, 1006, 1012, 1022, 1074, 1317");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("515.3, 539, 586.8, 681.7, 868.9, 1245, 1998", \
              "707.5, 731.8, 778.7, 873.9, 1062, 1438, 2191", \
              "1086, 1110, 1157, 1252, 1439, 1815, 2568", \
              "1748, 1773, 1821, 1916, 2104, 2480, 3232", \
              "2921, 2946, 2994, 3089, 3276, 3652, 4405", \
              "4845, 4871, 4920, 5016, 5203, 5580, 6332", \
              "8169, 8197, 8252, 8354, 8543, 8920, 9672");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("163.3, 184.5, 244.9, 364.4, 600.3, 1079, 2034", \
              "153.7, 189.3, 248.9, 364.6, 600.7, 1079, 2034", \
              "159.6, 190.5, 247.7, 364.4, 600.7, 1079, 2035", \
              "173.1, 204.3, 261.4, 369.6, 601.9, 1078, 2036", \
              "170.3, 193.5, 251.4, 366.7, 601.2, 1079, 2034", \
              "180.4, 207.9, 256.5, 371.4, 603.4, 1079, 2035", \
              "213.8, 245.7, 290.1, 391.7, 613.6, 1082, 2036");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("361.1, 385.1, 432.8, 528.5, 716.8, 1094, 1847", \
              "541.9, 565.6, 613.5, 709.3, 897.6, 1275, 2029", \
              "792.3, 817.5, 865.8, 961.9, 1150, 1527, 2281", \
              "1093, 1121, 1176, 1277, 1467, 1844, 2596", \
              "1388, 1427, 1498, 1612, 1808, 2187, 2942", \
              "1330, 1371, 1483, 1631, 1858, 2253, 3013", \
              "-1840, 381.6, 532.2, 741, 1042, 1494, 2286");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("153.5, 184, 244.1, 363.8, 600.2, 1078, 2034", \
              "153.1, 183.6, 241.7, 363, 599.6, 1077, 2035", \
              "168.9, 199.2, 251.4, 366.1, 599.8, 1078, 2034", \
              "208.2, 244.4, 289.8, 388.5, 612, 1079, 2036", \
              "265.7, 283.2, 326.9, 431.2, 631.9, 1090, 2039", \
              "340.1, 368.6, 418.3, 513.2, 693.3, 1122, 2052", \
              "539.7, 503.3, 568.6, 654.8, 827, 1212, 2097");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("217.9, 229.2, 248.5, 286.9, 361.5, 512, 812.3", \
              "361.1, 383.2, 417.8, 469.6, 546.6, 696.5, 996.7", \
              "554.2, 595.3, 668.5, 774.7, 912.3, 1084, 1383", \
              "759, 842.6, 982.5, 1195, 1478, 1826, 2214", \
              "790.6, 1006, 1270, 1662, 2216, 2912, 3708", \
              "565.2, 824.6, 1266, 1950, 2945, 4265, 5843", \
              "-732.4, -350.5, -273.9, 1409, 3078, 5428, 8408");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("106.6, 115.5, 134, 180.3, 288.6, 514.5, 967.3", \
              "208.6, 214, 216.3, 240.2, 314.4, 517.4, 966.3", \
              "426.4, 440.6, 452.7, 468.8, 486.1, 601.3, 976.6", \
              "858.3, 874.7, 922, 957.5, 997.9, 1025, 1201", \
              "1170, 1604, 1714, 1870, 1997, 2089, 2150", \
              "2683, 2845, 3065, 3370, 3774, 4061, 4315", \
              "3331, 3140, 2742, 5630, 6525, 7356, 8252");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("321.6, 345.4, 393.8, 488.6, 676, 1053, 1806", \
              "506.8, 530.5, 578.1, 673.3, 861, 1238, 1991", \
              "869.4, 902.1, 967.6, 1071, 1258, 1635, 2388", \
              "1509, 1577, 1683, 1857, 2100, 2484, 3237", \
              "2601, 2719, 2927, 3239, 3669, 4236, 5031", \
              "4389, 4608, 4982, 5572, 6380, 7403, 8662", \
              "7629, 7946, 8587, 9598, 1.108e+04, 1.297e+04, 1.525e+04");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("164.2, 183.1, 244.2, 360.9, 596.8, 1076, 2032", \
              "171.4, 193.3, 248.1, 361.8, 597.9, 1076, 2031", \
              "259.2, 276.9, 308.9, 401, 607.8, 1076, 2031", \
              "506.1, 518.6, 544.3, 605.9, 740.6, 1116, 2033", \
              "951.7, 995.5, 1024, 1107, 1231, 1459, 2152", \
              "1860, 1898, 2003, 2161, 2339, 2557, 2976", \
              "3301, 3592, 3770, 3988, 4444, 4853, 5323");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.002051, 0.002049, 0.002038, 0.002037, 0.002024, 0.00198, 0.002019", \
              "0.002118, 0.002115, 0.002106, 0.002099, 0.002087, 0.002047, 0.002083", \
              "0.002096, 0.002087, 0.002072, 0.00206, 0.002031, 0.001986, 0.002006", \
              "0.002251, 0.002248, 0.002245, 0.002253, 0.002196, 0.002199, 0.002177", \
              "0.002209, 0.002201, 0.002182, 0.002163, 0.002133, 0.002072, 0.002155", \
              "0.002418, 0.002399, 0.002368, 0.002325, 0.00227, 0.002227, 0.002181", \
              "0.002913, 0.002897, 0.002855, 0.002811, 0.002764, 0.002685, 0.00265");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.001452, 0.001459, 0.001462, 0.001463, 0.001462, 0.00146, 0.001451", \
              "0.001391, 0.001399, 0.001407, 0.001407, 0.001407, 0.001404, 0.001396", \
              "0.001382, 0.001395, 0.001409, 0.001417, 0.00142, 0.001421, 0.001415", \
              "0.00145, 0.001464, 0.001479, 0.001464, 0.001471, 0.00147, 0.001462", \
              "0.001297, 0.001302, 0.001306, 0.001308, 0.001307, 0.001305, 0.001297", \
              "0.001301, 0.001302, 0.001304, 0.001303, 0.001302, 0.001298, 0.001291", \
              "0.001447, 0.001444, 0.001443, 0.001442, 0.001442, 0.001439, 0.001432");
          }
        }
        internal_power () {
          related_pin : "RESET_B";
          related_pg_pin : "VPWR";
          fall_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.005215, 0.005222, 0.005234, 0.005245, 0.005252, 0.005259, 0.005258", \
              "0.005282, 0.005287, 0.005298, 0.005309, 0.00532, 0.005327, 0.005329", \
              "0.005432, 0.005426, 0.005405, 0.005416, 0.005424, 0.00543, 0.005432", \
              "0.005575, 0.005575, 0.005577, 0.00558, 0.00559, 0.005589, 0.005592", \
              "0.00604, 0.006032, 0.006027, 0.006029, 0.006032, 0.006039, 0.00604", \
              "0.007008, 0.006999, 0.006993, 0.006999, 0.007009, 0.007016, 0.007021", \
              "0.008856, 0.009138, 0.009155, 0.009153, 0.009165, 0.009175, 0.009187");
          }
        }
        internal_power () {
          related_pin : "SET_B";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.003363, 0.003356, 0.00334, 0.003338, 0.003312, 0.003263, 0.00333", \
              "0.003328, 0.003308, 0.003309, 0.003292, 0.003273, 0.003231, 0.003221", \
              "0.003455, 0.00344, 0.003417, 0.003333, 0.003315, 0.003253, 0.003262", \
              "0.003513, 0.003491, 0.003494, 0.003483, 0.003471, 0.003293, 0.003303", \
              "0.003737, 0.003825, 0.003673, 0.003704, 0.003707, 0.003641, 0.003496", \
              "0.00449, 0.00447, 0.004383, 0.004402, 0.004252, 0.004187, 0.004049", \
              "0.005699, 0.005595, 0.005423, 0.005878, 0.005753, 0.005518, 0.005339");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.004015, 0.004026, 0.004032, 0.004038, 0.004045, 0.004046, 0.004041", \
              "0.003106, 0.003116, 0.003126, 0.003132, 0.003138, 0.00314, 0.003136", \
              "0.001224, 0.001211, 0.001222, 0.001232, 0.001236, 0.001239, 0.001235", \
              "0.001103, 0.001099, 0.001092, 0.001068, 0.001072, 0.001072, 0.001066", \
              "0.0011, 0.001091, 0.001077, 0.001065, 0.001054, 0.001036, 0.001022", \
              "0.001339, 0.001315, 0.00128, 0.001235, 0.001189, 0.001139, 0.001089", \
              "0.002245, 0.002196, 0.002116, 0.002005, 0.001867, 0.001716, 0.001564");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_footprint : "hamsff__dfxtp";
      cell_leakage_power : 0.01328;
      leakage_power () {
        value : 0.01286;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01569;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01254;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01204;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01286;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01528;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01295;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01204;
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
        capacitance : 0.001972;
        rise_capacitance : 0.001974;
        fall_capacitance : 0.00197;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.001305, 0.001121, 0.001541, 0.001596, 0.0017, 0.002124, 0.002997");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.001743, 0.001725, 0.002012, 0.002002, 0.002168, 0.002553, 0.003458");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("488.2, 4603, 4.34e+04");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("488.2, 4603, 4.34e+04");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.00172;
        rise_capacitance : 0.001729;
        fall_capacitance : 0.001712;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.001382, 0.001217, 0.001316, 0.001436, 0.001501, 0.001784, 0.00243");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.001504, 0.001437, 0.0016, 0.001529, 0.001666, 0.001895, 0.002375");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("180, 1500, 8164", \
              "-593.2, 640.6, 7075", \
              "-4764, -3608, 2510");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("159, 1060, 1073", \
              "-1127, -260.9, -422.5", \
              "-6905, -6218, -6770");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-107.3, -1333, -7208", \
              "636.1, -644.3, -6795", \
              "4821, 3844, -2782");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-4.516, -749.5, 145.6", \
              "1198, 472.6, 1004", \
              "6900, 6384, 6712");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0828;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("489.8, 499.7, 519, 556.8, 632, 782.5, 1083", \
              "682, 692, 711.5, 749.1, 824.2, 974.5, 1276", \
              "1084, 1094, 1113, 1151, 1226, 1377, 1678", \
              "1816, 1826, 1845, 1883, 1958, 2109, 2410", \
              "3031, 3041, 3061, 3099, 3174, 3324, 3625", \
              "4945, 4955, 4975, 5013, 5088, 5239, 5540", \
              "8206, 8217, 8238, 8276, 8351, 8501, 8802");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("79.3, 91.47, 116.6, 170.5, 282, 508.3, 959.5", \
              "80.92, 93.21, 117.4, 172.2, 282.3, 508.2, 959.2", \
              "81.55, 93.4, 117.7, 171.7, 282.5, 508.2, 959.4", \
              "80.67, 92.6, 117.1, 171.3, 282.3, 508.5, 959.7", \
              "81.98, 94.88, 119, 173.1, 282.5, 508.4, 959.3", \
              "83.34, 96.42, 120.9, 173, 282.8, 509, 959.9", \
              "91.79, 104.6, 126.9, 176.3, 283.4, 508.9, 960.5");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("421.5, 429.1, 443.3, 469.3, 517.7, 613.8, 805.9", \
              "605.2, 613.3, 627.6, 653.6, 702.1, 798.5, 990.7", \
              "982, 990.3, 1006, 1033, 1081, 1178, 1370", \
              "1713, 1721, 1738, 1765, 1815, 1911, 2103", \
              "2897, 2907, 2924, 2954, 3005, 3103, 3295", \
              "4812, 4825, 4848, 4886, 4944, 5046, 5240", \
              "7997, 8019, 8059, 8113, 8191, 8305, 8505");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("64.69, 71.19, 85.32, 113.5, 178.3, 313.7, 588.9", \
              "64.31, 71.99, 84.42, 114.7, 178.6, 314.3, 589.1", \
              "75.58, 81.71, 93.12, 119.1, 182.3, 314.5, 589.2", \
              "77.44, 83.32, 95.53, 121.4, 183.3, 315.1, 589.3", \
              "85.33, 90.12, 103.1, 131.2, 189.1, 318.4, 590.6", \
              "130.6, 136.8, 141, 165, 215.4, 334.5, 597.8", \
              "259.3, 247.3, 245.4, 249.4, 280.4, 378.9, 621.6");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.001794, 0.001785, 0.001781, 0.001778, 0.00177, 0.001747, 0.00169", \
              "0.001873, 0.001861, 0.001854, 0.001863, 0.001855, 0.00184, 0.001782", \
              "0.00158, 0.001566, 0.001554, 0.001557, 0.001557, 0.001499, 0.00143", \
              "0.001659, 0.00165, 0.001647, 0.001668, 0.001631, 0.001624, 0.001553", \
              "0.001782, 0.001772, 0.001764, 0.001777, 0.001764, 0.001733, 0.001733", \
              "0.001685, 0.001679, 0.001672, 0.001675, 0.001665, 0.001627, 0.00158", \
              "0.001746, 0.001743, 0.001732, 0.001729, 0.001709, 0.001694, 0.001654");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.001392, 0.001391, 0.001391, 0.001393, 0.001394, 0.001394, 0.001394", \
              "0.00138, 0.001379, 0.001379, 0.001386, 0.001386, 0.001388, 0.001388", \
              "0.001056, 0.001054, 0.001059, 0.00107, 0.001074, 0.001077, 0.001079", \
              "0.0012, 0.001203, 0.001209, 0.001211, 0.001217, 0.00122, 0.001222", \
              "0.001324, 0.001322, 0.001321, 0.001324, 0.001323, 0.001325, 0.001326", \
              "0.001337, 0.001332, 0.001329, 0.001331, 0.001329, 0.001328, 0.001326", \
              "0.001521, 0.001516, 0.001507, 0.001498, 0.001492, 0.001484, 0.001478");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_footprint : "hamsff__dfxtp";
      cell_leakage_power : 0.02741;
      leakage_power () {
        value : 0.02538;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02537;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02548;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02546;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02935;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02935;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02943;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02943;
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
        capacitance : 0.006474;
        rise_capacitance : 0.006466;
        fall_capacitance : 0.006482;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.001083, 0.0009598, 0.001283, 0.001316, 0.001583, 0.002166, 0.00371");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.002633, 0.002702, 0.00284, 0.002953, 0.003266, 0.004068, 0.005762");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("488.2, 4603, 4.34e+04");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("279, 2.63e+03, 2.48e+04");
            values("488.2, 4603, 4.34e+04");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001803;
        rise_capacitance : 0.001799;
        fall_capacitance : 0.001806;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.002677, 0.002482, 0.002693, 0.002801, 0.003029, 0.003479, 0.004504");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            values("0.0027, 0.002642, 0.002778, 0.002785, 0.002932, 0.003347, 0.004234");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("267.2, 1523, 7725", \
              "-458.5, 748.2, 6751", \
              "-4165, -3124, 2576");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("362.4, 1134, 787.1", \
              "-463.9, 409.5, -258.6", \
              "-4357, -3705, -4250");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-164.3, -1426, -7426", \
              "506, -635.9, -6353", \
              "4298, 3261, -2322");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("279, 2.63e+03, 2.48e+04");
            index_2("279, 2.63e+03, 2.48e+04");
            values("-233.3, -1059, -483.8", \
              "484.2, -290.8, 308.6", \
              "4479, 3783, 4588");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0828;
        max_transition : 2.48e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("315, 325.2, 344.9, 382.2, 456.4, 605.5, 905", \
              "516.4, 526.7, 545.9, 583.8, 657.9, 807.5, 1107", \
              "873.4, 886.5, 910.2, 950.8, 1025, 1174, 1474", \
              "1503, 1524, 1558, 1610, 1692, 1842, 2141", \
              "2544, 2581, 2640, 2722, 2833, 2999, 3300", \
              "4240, 4311, 4415, 4564, 4746, 4974, 5305", \
              "7133, 7241, 7422, 7682, 8006, 8389, 8844");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("78.65, 90.97, 115.5, 166.6, 276.1, 501.3, 953", \
              "77.81, 89.85, 113.8, 166, 276.1, 501.3, 952.9", \
              "117.4, 123.3, 138.4, 181.8, 283.2, 502.3, 953.2", \
              "193.7, 195.1, 200, 227.8, 307.9, 511.7, 954.9", \
              "353.6, 351.5, 350.6, 356.7, 398.9, 562.1, 971.8", \
              "625.3, 631.2, 626.1, 624.6, 638.7, 726.9, 1064", \
              "959.5, 1043, 1085, 1108, 1120, 1159, 1378");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("458.1, 473, 502.9, 562.6, 680.4, 916.7, 1389", \
              "624.2, 639.5, 669.2, 729.2, 847.5, 1084, 1557", \
              "1018, 1033, 1062, 1122, 1240, 1476, 1949", \
              "1698, 1713, 1743, 1803, 1921, 2157, 2630", \
              "2844, 2860, 2890, 2950, 3068, 3304, 3777", \
              "4736, 4753, 4785, 4846, 4964, 5201, 5673", \
              "7992, 8017, 8057, 8125, 8246, 8483, 8955");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("94.88, 109.2, 147.6, 226.1, 378.2, 686.3, 1302", \
              "92.22, 114.1, 151, 225.8, 378.5, 686.4, 1302", \
              "92.91, 111.2, 147.4, 225.7, 378.2, 685.6, 1303", \
              "93.38, 114.6, 149.1, 226.4, 378.4, 685.5, 1303", \
              "105.3, 119.8, 154.7, 228.5, 378.9, 686.4, 1301", \
              "116.2, 131.6, 167.1, 234.1, 381.2, 687.1, 1302", \
              "158, 163.9, 197.2, 261.8, 394.6, 691.6, 1304");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.001545, 0.001547, 0.001554, 0.001551, 0.001543, 0.00151, 0.001554", \
              "0.001731, 0.001728, 0.001721, 0.001709, 0.001706, 0.001716, 0.001688", \
              "0.001528, 0.001529, 0.001511, 0.001502, 0.001502, 0.001474, 0.001535", \
              "0.001664, 0.001656, 0.001654, 0.001645, 0.001645, 0.001588, 0.00169", \
              "0.001856, 0.001841, 0.001815, 0.001785, 0.001776, 0.001709, 0.001769", \
              "0.002201, 0.002176, 0.002181, 0.00215, 0.002115, 0.002032, 0.002103", \
              "0.002749, 0.002724, 0.002742, 0.002673, 0.002613, 0.002573, 0.00257");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("279, 589, 1.24e+03, 2.63e+03, 5.55e+03, 1.17e+04, 2.48e+04");
            index_2("0.00129, 0.00259, 0.00518, 0.0104, 0.0207, 0.0414, 0.0828");
            values("0.001513, 0.001522, 0.001533, 0.00154, 0.001547, 0.001552, 0.001558", \
              "0.0014, 0.001411, 0.001421, 0.001428, 0.001433, 0.001438, 0.001443", \
              "0.001245, 0.001257, 0.001268, 0.001276, 0.001283, 0.001289, 0.001294", \
              "0.001258, 0.001267, 0.001277, 0.001289, 0.001288, 0.001298, 0.001305", \
              "0.001312, 0.001319, 0.001327, 0.001335, 0.001342, 0.00135, 0.001358", \
              "0.001387, 0.001395, 0.0014, 0.001406, 0.001415, 0.001423, 0.001431", \
              "0.001493, 0.001488, 0.001483, 0.001486, 0.001491, 0.001501, 0.001509");
          }
        }
      }
    }
}
