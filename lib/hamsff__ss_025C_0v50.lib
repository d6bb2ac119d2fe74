/* hamsff__ss_025C_0v50: hamsff flip-flops at ss_025C_0v50 (models ss, 25 C, VDD 0.50 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
 * Each search bisects 6 times over -(d+W)..2(d+W), d the CLK->Q delay at that clock slew and W
 * the two input ramps (0-100 %): resolution 3(d+W)/2^6.
 * Thresholds: delay 50 %, transition 20-80 %.  Do not edit: regenerate with make. */
library ("hamsff__ss_025C_0v50") {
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
    operating_conditions ("ss_025C_0v50") {
        process : 1;
        temperature : 25;
        voltage : 0.50;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_025C_0v50";
    default_max_transition : 45000;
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
      cell_leakage_power : 0.002591;
      leakage_power () {
        value : 0.003012;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00333;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003057;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002065;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001426;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002585;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00217;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002923;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002237;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002252;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003062;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00273;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00308;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002798;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002227;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003077;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002182;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003095;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002251;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002252;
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
        capacitance : 0.001678;
        rise_capacitance : 0.001672;
        fall_capacitance : 0.001684;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001797, 0.001735, 0.001944");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.002585, 0.0026, 0.00268");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1543"); }
          fall_constraint ("scalar") { values ("1466"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001579;
        rise_capacitance : 0.001578;
        fall_capacitance : 0.001579;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2294, -3188");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2049, -6597");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1640, 5191");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-997.5, 8593");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.003592;
        rise_capacitance : 0.003579;
        fall_capacitance : 0.003604;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1895, -9920");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2294, 1.196e+04");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.003976;
        rise_capacitance : 0.003885;
        fall_capacitance : 0.004067;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1742, -6597");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-717.3, 8559");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1839, 2134, 2998", \
              "3405, 3694, 4559", \
              "1.092e+04, 1.122e+04, 1.208e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("336.4, 596.2, 1802", \
              "329.4, 593.9, 1804", \
              "403.1, 606.2, 1801");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1476, 2308, 5186", \
              "3014, 3851, 6726", \
              "1.046e+04, 1.128e+04, 1.418e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("633.7, 1672, 5408", \
              "591.5, 1666, 5409", \
              "705.3, 1680, 5411");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1115, 1953, 4836", \
              "2296, 3158, 6007", \
              "5923, 6828, 9696");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("609.1, 1667, 5405", \
              "611.1, 1662, 5405", \
              "872.7, 1761, 5411");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("218.1, 478.6, 1347", \
              "1252, 1785, 2690", \
              "2792, 5511, 9119");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("204.8, 554.3, 1795", \
              "781.7, 886.8, 1809", \
              "3899, 4617, 5178");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001738, 0.001779, 0.001704", \
              "0.001753, 0.00177, 0.001715", \
              "0.001752, 0.001728, 0.001678");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001776, 0.00176, 0.001771", \
              "0.001743, 0.001741, 0.001744", \
              "0.001761, 0.00162, 0.001781");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 0.004938;
      leakage_power () {
        value : 0.004897;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004899;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004926;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003727;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00263;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005578;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005533;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005314;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005548;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002895;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005429;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005974;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005463;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005989;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003379;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005492;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.006046;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.005535;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.006061;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003454;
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
        capacitance : 0.007382;
        rise_capacitance : 0.007382;
        fall_capacitance : 0.007381;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001356, 0.001144, 0.001439");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.003137, 0.003135, 0.003388");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("2052"); }
          fall_constraint ("scalar") { values ("1645"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001639;
        rise_capacitance : 0.001763;
        fall_capacitance : 0.001515;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2712, -912.7");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2673, -1812");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-2208, 3260");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1777, 4093");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01018;
        rise_capacitance : 0.0101;
        fall_capacitance : 0.01026;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2992, -912.7");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-2618, 2424");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.00415;
        rise_capacitance : 0.004069;
        fall_capacitance : 0.004231;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1976, -5193");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1162, 6641");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1401, 1735, 2601", \
              "2807, 3134, 4003", \
              "9806, 1.029e+04, 1.123e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("431.2, 667.6, 1813", \
              "420.1, 652.8, 1813", \
              "779, 907.1, 1879");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1853, 3188, 7819", \
              "3341, 4675, 9307", \
              "1.039e+04, 1.169e+04, 1.636e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("972.4, 2646, 8514", \
              "972.5, 2645, 8514", \
              "1011, 2644, 8514");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1182, 2521, 7149", \
              "2312, 3654, 8288", \
              "4724, 6087, 1.072e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("953.4, 2644, 8512", \
              "954.6, 2641, 8513", \
              "1072, 2673, 8514");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("229.9, 494.9, 1361", \
              "1296, 1811, 2705", \
              "3076, 5641, 9163");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("220.5, 567.7, 1810", \
              "793.6, 886.9, 1824", \
              "3855, 4581, 5161");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.00229, 0.002306, 0.002279", \
              "0.002013, 0.002011, 0.002011", \
              "0.002247, 0.002203, 0.002063");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001395, 0.001408, 0.001384", \
              "0.001407, 0.001415, 0.001396", \
              "0.001424, 0.001393, 0.001411");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 0.002862;
      leakage_power () {
        value : 0.002954;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003549;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003028;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003216;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001852;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003548;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002952;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003206;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003021;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001443;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002954;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003549;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003025;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003618;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001988;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002953;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002953;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003022;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003021;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001391;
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
        capacitance : 0.001669;
        rise_capacitance : 0.001661;
        fall_capacitance : 0.001678;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.00129, 0.001067, 0.001394");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001625, 0.001686, 0.001839");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1555"); }
          fall_constraint ("scalar") { values ("1355"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005792;
        rise_capacitance : 0.005877;
        fall_capacitance : 0.005707;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2188, -5890");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1976, -2714");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1383, 7316");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("190.3, 5785");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.003716;
        rise_capacitance : 0.003656;
        fall_capacitance : 0.003776;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2188, -5890");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1522, 7453");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004048;
        rise_capacitance : 0.003952;
        fall_capacitance : 0.004145;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1383, -6058");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1383, 1.066e+04");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1519, 1839, 2716", \
              "2991, 3314, 4190", \
              "9911, 1.025e+04, 1.111e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("403, 650.4, 1809", \
              "398.4, 654, 1809", \
              "451.5, 668, 1809");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1252, 2072, 4958", \
              "2747, 3581, 6456", \
              "9692, 1.049e+04, 1.341e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("616.1, 1691, 5440", \
              "622.3, 1690, 5440", \
              "725, 1696, 5440");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1124, 1958, 4845", \
              "2363, 3215, 6073", \
              "6253, 7152, 1.001e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("639.8, 1670, 5411", \
              "613.4, 1673, 5412", \
              "883.7, 1770, 5416");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("221.4, 483.2, 1348", \
              "1261, 1790, 2693", \
              "2846, 5535, 9127");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("207.8, 558.1, 1796", \
              "782.5, 887.9, 1811", \
              "3895, 4610, 5175");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001703, 0.00174, 0.001777", \
              "0.001679, 0.001685, 0.001712", \
              "0.001903, 0.001955, 0.001745");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002199, 0.002232, 0.002177", \
              "0.002128, 0.002044, 0.00201", \
              "0.002253, 0.002081, 0.002193");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 0.001944;
      leakage_power () {
        value : 0.001858;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002363;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001948;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001581;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001905;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002262;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001921;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001715;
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
        capacitance : 0.001893;
        rise_capacitance : 0.001882;
        fall_capacitance : 0.001903;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001509, 0.001323, 0.001511");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001976, 0.002036, 0.002139");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1314"); }
          fall_constraint ("scalar") { values ("967.6"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001646;
        rise_capacitance : 0.001644;
        fall_capacitance : 0.001649;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2202, -2706");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1767, -5710");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1679, 4273");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-957.3, 7324");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1601, 1877, 2742", \
              "3120, 3393, 4259", \
              "1.02e+04, 1.048e+04, 1.134e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("344.6, 585, 1804", \
              "340.2, 585.2, 1803", \
              "374.1, 595.9, 1805");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1088, 1406, 2550", \
              "2573, 2898, 4043", \
              "9637, 9988, 1.114e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("330.4, 751.1, 2379", \
              "312.4, 739.5, 2379", \
              "427.3, 759.4, 2381");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001835, 0.001903, 0.001856", \
              "0.001824, 0.001858, 0.0018", \
              "0.001835, 0.001853, 0.001692");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001446, 0.001384, 0.001421", \
              "0.001335, 0.001334, 0.001334", \
              "0.001422, 0.001339, 0.001379");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 0.003992;
      leakage_power () {
        value : 0.003668;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003743;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003689;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003716;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004253;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004237;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004318;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00431;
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
        capacitance : 0.006304;
        rise_capacitance : 0.006299;
        fall_capacitance : 0.00631;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001323, 0.001074, 0.001475");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.002924, 0.002889, 0.003165");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1331"); }
          fall_constraint ("scalar") { values ("1317"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001592;
        rise_capacitance : 0.001736;
        fall_capacitance : 0.001447;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2450, -1892");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2359, -2848");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1948, 3852");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1859, 3065");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("876.7, 1157, 2013", \
              "2267, 2545, 3405", \
              "8702, 9240, 1.02e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("314.6, 579.6, 1783", \
              "298.6, 586.9, 1785", \
              "847.2, 942.1, 1869");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1477, 2313, 5190", \
              "2953, 3785, 6665", \
              "9878, 1.07e+04, 1.36e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("567.8, 1635, 5380", \
              "596.5, 1641, 5379", \
              "633.8, 1644, 5380");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001642, 0.001651, 0.001543", \
              "0.001491, 0.001524, 0.001528", \
              "0.001766, 0.001606, 0.001826");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.00144, 0.001466, 0.001477", \
              "0.001467, 0.001516, 0.001519", \
              "0.001406, 0.001464, 0.001472");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_leakage_power : 0.002017;
      leakage_power () {
        value : 0.001795;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00239;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002389;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001793;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001795;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00239;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001794;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001794;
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
        capacitance : 0.001881;
        rise_capacitance : 0.001873;
        fall_capacitance : 0.001889;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001288, 0.001059, 0.001431");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001549, 0.001608, 0.001719");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("975.2"); }
          fall_constraint ("scalar") { values ("685.1"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005737;
        rise_capacitance : 0.005793;
        fall_capacitance : 0.00568;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1773, -5535");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1702, -3741");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1447, 7856");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-88.63, 6085");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1148, 1422, 2284", \
              "2631, 2905, 3760", \
              "9462, 9732, 1.059e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("275, 536.7, 1746", \
              "258.6, 536.7, 1752", \
              "293.6, 538, 1747");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("874.9, 1197, 2339", \
              "2363, 2688, 3826", \
              "9188, 9533, 1.068e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("251.4, 692.1, 2322", \
              "242.7, 703.8, 2325", \
              "345.1, 715.9, 2325");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001295, 0.001368, 0.00131", \
              "0.00123, 0.001257, 0.001225", \
              "0.001375, 0.001379, 0.001482");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001433, 0.001452, 0.001433", \
              "0.001314, 0.001346, 0.001313", \
              "0.001246, 0.001291, 0.00132");
          }
        }
      }
    }
}
