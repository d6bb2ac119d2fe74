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
      cell_leakage_power : 0.00259;
      leakage_power () {
        value : 0.00301;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00333;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003056;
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
        value : 0.002584;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00217;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002922;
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
        value : 0.003079;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002798;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002226;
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
        value : 0.00225;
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
            values("0.001798, 0.001736, 0.001947");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.002584, 0.002599, 0.002679");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1542"); }
          fall_constraint ("scalar") { values ("1466"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001579;
        rise_capacitance : 0.001579;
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
            values("2049, -6596");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1639, 5192");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-997.5, 8594");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.003592;
        rise_capacitance : 0.003579;
        fall_capacitance : 0.003605;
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
            values("1742, -6596");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-717.3, 8560");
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
              "3404, 3694, 4559", \
              "1.092e+04, 1.121e+04, 1.208e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("339.2, 596.2, 1802", \
              "329.9, 593.9, 1804", \
              "403.2, 606.2, 1801");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1475, 2308, 5186", \
              "3014, 3850, 6725", \
              "1.046e+04, 1.128e+04, 1.418e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("633.7, 1672, 5408", \
              "591.5, 1666, 5409", \
              "705.5, 1680, 5410");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1114, 1953, 4836", \
              "2296, 3157, 6007", \
              "5923, 6828, 9695");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("608.9, 1667, 5405", \
              "610.9, 1662, 5405", \
              "872.6, 1761, 5411");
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
              "781.6, 886.8, 1808", \
              "3899, 4617, 5178");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001736, 0.001779, 0.001703", \
              "0.00175, 0.001769, 0.001714", \
              "0.001748, 0.001727, 0.001675");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001775, 0.001758, 0.001769", \
              "0.00174, 0.001739, 0.001742", \
              "0.001758, 0.001616, 0.001783");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 0.004937;
      leakage_power () {
        value : 0.004886;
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
        value : 0.002614;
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
        value : 0.003376;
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
        value : 0.005536;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.006061;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003456;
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
        capacitance : 0.007379;
        rise_capacitance : 0.007379;
        fall_capacitance : 0.007378;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001359, 0.001148, 0.001444");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.003139, 0.003136, 0.003389");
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
        fall_capacitance : 0.001516;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2712, -913");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2675, -1813");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-2209, 3259");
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
            values("2993, -913");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-2619, 2424");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004149;
        rise_capacitance : 0.004068;
        fall_capacitance : 0.00423;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1977, -5194");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("-1163, 6640");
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
              "2808, 3134, 4003", \
              "9807, 1.029e+04, 1.123e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("430.7, 667.7, 1813", \
              "420, 652.9, 1813", \
              "778.9, 907.2, 1879");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1855, 3192, 7821", \
              "3342, 4676, 9307", \
              "1.039e+04, 1.17e+04, 1.636e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("973.5, 2646, 8514", \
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
            values("953.5, 2644, 8512", \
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
              "1297, 1811, 2705", \
              "3077, 5641, 9163");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("220.5, 567.8, 1810", \
              "793.9, 886.9, 1824", \
              "3857, 4581, 5161");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002295, 0.002308, 0.002276", \
              "0.002019, 0.002012, 0.002007", \
              "0.002252, 0.002205, 0.002058");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001392, 0.001398, 0.001382", \
              "0.001403, 0.001411, 0.001392", \
              "0.00142, 0.001388, 0.001407");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 0.002862;
      leakage_power () {
        value : 0.002953;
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
        value : 0.002953;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003205;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003021;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001444;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002953;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00355;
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
        value : 0.003021;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003022;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001392;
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
        rise_capacitance : 0.00166;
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
            values("2188, -5891");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("1976, -2715");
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
        rise_capacitance : 0.003657;
        fall_capacitance : 0.003776;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 15000");
            values("2188, -5891");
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
        capacitance : 0.004049;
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
            values("1519, 1840, 2717", \
              "2991, 3315, 4190", \
              "9912, 1.025e+04, 1.112e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("403.4, 650.5, 1809", \
              "398.4, 654.3, 1809", \
              "451.6, 668.2, 1809");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1252, 2073, 4959", \
              "2748, 3581, 6456", \
              "9692, 1.049e+04, 1.341e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("616, 1691, 5440", \
              "622, 1690, 5440", \
              "724.8, 1696, 5441");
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
              "2364, 3215, 6074", \
              "6254, 7153, 1.002e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("639.8, 1670, 5411", \
              "613.2, 1673, 5412", \
              "883.8, 1770, 5415");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("221.4, 483.3, 1348", \
              "1261, 1790, 2693", \
              "2846, 5535, 9127");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("207.8, 558.2, 1796", \
              "782.5, 887.8, 1811", \
              "3895, 4610, 5175");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001704, 0.00174, 0.001777", \
              "0.001679, 0.001685, 0.001711", \
              "0.001903, 0.001956, 0.001745");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.0022, 0.002233, 0.002178", \
              "0.002131, 0.002045, 0.002011", \
              "0.002254, 0.002083, 0.002194");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 0.001944;
      leakage_power () {
        value : 0.001857;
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
        value : 0.001582;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001905;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002261;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001921;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001714;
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
            values("0.001505, 0.001319, 0.001507");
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
          fall_constraint ("scalar") { values ("967.7"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001649;
        rise_capacitance : 0.00165;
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
            values("1768, -5710");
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
            values("-957.4, 7324");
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
            values("1602, 1878, 2743", \
              "3120, 3393, 4259", \
              "1.02e+04, 1.048e+04, 1.134e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("344.4, 585.1, 1804", \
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
            values("0.001837, 0.001904, 0.00186", \
              "0.001822, 0.001858, 0.001803", \
              "0.001834, 0.001852, 0.001697");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001449, 0.001388, 0.001424", \
              "0.001339, 0.001338, 0.001338", \
              "0.001427, 0.001344, 0.001383");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 0.003993;
      leakage_power () {
        value : 0.003669;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003744;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003689;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003718;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004253;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004238;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004319;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004312;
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
        rise_capacitance : 0.006298;
        fall_capacitance : 0.006309;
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
          rise_constraint ("scalar") { values ("1332"); }
          fall_constraint ("scalar") { values ("1317"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001593;
        rise_capacitance : 0.001737;
        fall_capacitance : 0.001448;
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
            values("314.6, 579.5, 1783", \
              "298.5, 586.9, 1785", \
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
            values("567.7, 1635, 5380", \
              "596.6, 1641, 5379", \
              "633.9, 1644, 5380");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001642, 0.001652, 0.001544", \
              "0.001491, 0.001524, 0.001529", \
              "0.001766, 0.001607, 0.001827");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.00144, 0.001466, 0.001477", \
              "0.001467, 0.001516, 0.001519", \
              "0.001407, 0.001464, 0.001472");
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
        capacitance : 0.001882;
        rise_capacitance : 0.001874;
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
            values("0.001548, 0.001608, 0.001719");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("975.4"); }
          fall_constraint ("scalar") { values ("685.3"); }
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
            values("1773, -5534");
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
            values("1148, 1423, 2284", \
              "2631, 2905, 3760", \
              "9462, 9732, 1.059e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("275.3, 536.7, 1746", \
              "258.7, 536.6, 1752", \
              "293.4, 538.1, 1747");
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
            values("251.5, 692.2, 2322", \
              "242.8, 703.9, 2325", \
              "345.1, 716, 2325");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.001295, 0.001368, 0.00131", \
              "0.00123, 0.001257, 0.001226", \
              "0.001375, 0.00138, 0.001482");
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
