/* hamsff__ss_025C_0v50: hamsff flip-flops at ss_025C_0v50 (models ss, 25 C, VDD 0.50 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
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
      cell_leakage_power : 0.001945;
      leakage_power () {
        value : 0.001853;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002365;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001952;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001584;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001906;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.002263;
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
        capacitance : 0.00187;
        rise_capacitance : 0.00186;
        fall_capacitance : 0.001881;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001496, 0.001309, 0.001504");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.00196, 0.002014, 0.002128");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1418"); }
          fall_constraint ("scalar") { values ("1418"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001631;
        rise_capacitance : 0.001629;
        fall_capacitance : 0.001633;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("2285, 1230, -2988");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("1758, 175.8, -6680");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("-1406, -878.9, 3340");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("-878.9, 703.1, 7031");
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
            values("1585, 1862, 2727", \
              "3101, 3375, 4243", \
              "1.016e+04, 1.045e+04, 1.131e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("341.1, 582.5, 1801", \
              "334.8, 582.5, 1803", \
              "375.9, 590.3, 1799");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1077, 1395, 2539", \
              "2562, 2888, 4031", \
              "9622, 9963, 1.111e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("326.7, 747.4, 2376", \
              "306.2, 745.4, 2376", \
              "423, 754.1, 2377");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.003303, 0.003373, 0.00333", \
              "0.003096, 0.003128, 0.003099", \
              "0.003311, 0.003312, 0.003176");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002925, 0.002868, 0.002901", \
              "0.002624, 0.00263, 0.002627", \
              "0.002911, 0.002825, 0.00286");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 0.00399;
      leakage_power () {
        value : 0.003669;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003743;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003686;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.003715;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004247;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004234;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004319;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.004306;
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
        capacitance : 0.006231;
        rise_capacitance : 0.006225;
        fall_capacitance : 0.006236;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001312, 0.001067, 0.001457");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.002902, 0.002855, 0.003134");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1418"); }
          fall_constraint ("scalar") { values ("1418"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001575;
        rise_capacitance : 0.00172;
        fall_capacitance : 0.00143;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("2812, 1230, -2461");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("2812, 1230, -2461");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("-1934, -878.9, 2812");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("-1406, -878.9, 3340");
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
            values("871.5, 1152, 2007", \
              "2261, 2539, 3399", \
              "8688, 9225, 1.018e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("308.6, 576.3, 1783", \
              "300, 586.1, 1784", \
              "848.8, 938.2, 1868");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("1472, 2299, 5184", \
              "2943, 3775, 6656", \
              "9854, 1.068e+04, 1.357e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("587.7, 1632, 5376", \
              "591.5, 1638, 5375", \
              "639.2, 1640, 5376");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002938, 0.002941, 0.002836", \
              "0.002533, 0.002567, 0.002575", \
              "0.00321, 0.003054, 0.003271");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002735, 0.002769, 0.002778", \
              "0.002536, 0.00257, 0.002574", \
              "0.002855, 0.002907, 0.002921");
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
        capacitance : 0.00186;
        rise_capacitance : 0.001853;
        fall_capacitance : 0.001868;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001274, 0.001047, 0.001423");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("150, 2400, 15000");
            values("0.001538, 0.001595, 0.001702");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1418"); }
          fall_constraint ("scalar") { values ("834"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005675;
        rise_capacitance : 0.005715;
        fall_capacitance : 0.005635;
        max_transition : 45000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("1758, 175.8, -6152");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("1758, 703.1, -3516");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("1758, 2285, 7031");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("150, 2400, 15000");
            values("175.8, 703.1, 5449");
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
            values("1130, 1403, 2264", \
              "2623, 2897, 3755", \
              "9440, 9709, 1.057e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("269.4, 536.3, 1745", \
              "256.5, 532.7, 1751", \
              "298.2, 540.3, 1745");
          }
          cell_fall ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("868.2, 1191, 2332", \
              "2356, 2680, 3819", \
              "9169, 9511, 1.066e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("251.1, 693.6, 2321", \
              "240.5, 691, 2323", \
              "344.4, 704.9, 2323");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002574, 0.002644, 0.002584", \
              "0.002262, 0.00228, 0.002264", \
              "0.002778, 0.002793, 0.002881");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("150, 2400, 15000");
            index_2("0.002, 0.015, 0.06");
            values("0.002691, 0.002715, 0.002694", \
              "0.002344, 0.002358, 0.002345", \
              "0.002649, 0.002679, 0.002718");
          }
        }
      }
    }
}
