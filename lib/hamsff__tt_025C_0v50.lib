/* hamsff__tt_025C_0v50: hamsff flip-flops at tt_025C_0v50 (models tt, 25 C, VDD 0.50 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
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
      cell_leakage_power : 0.01313;
      leakage_power () {
        value : 0.01279;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01601;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01279;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0105;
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
        value : 0.01133;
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
        capacitance : 0.001943;
        rise_capacitance : 0.001941;
        fall_capacitance : 0.001945;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001465, 0.001202, 0.001705");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002023, 0.002061, 0.002302");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("278"); }
          fall_constraint ("scalar") { values ("472.7"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001702;
        rise_capacitance : 0.001708;
        fall_capacitance : 0.001695;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("761.7, 410.2, -820.3");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("585.9, 234.4, -1699");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("-468.8, -117.2, 937.5");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("-293, 58.59, 1992");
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
            values("390.8, 480.5, 805.6", \
              "881, 971.9, 1297", \
              "2859, 2952, 3270");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("103.9, 221.5, 707.7", \
              "102.6, 220.7, 707.3", \
              "121.8, 227.2, 708.7");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("297.4, 364.9, 574.9", \
              "775.5, 840.3, 1051", \
              "2720, 2800, 3013");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("75.37, 143.8, 438.2", \
              "65.95, 142.9, 437.5", \
              "109.3, 151.5, 442.8");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.003306, 0.003343, 0.003267", \
              "0.002987, 0.003036, 0.002965", \
              "0.003395, 0.003322, 0.003357");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002849, 0.002872, 0.00287", \
              "0.002406, 0.002415, 0.002399", \
              "0.002937, 0.002923, 0.002943");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 0.02776;
      leakage_power () {
        value : 0.02568;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02585;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02582;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02578;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02964;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02961;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02985;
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
        capacitance : 0.006399;
        rise_capacitance : 0.006402;
        fall_capacitance : 0.006395;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001287, 0.001179, 0.001563");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002895, 0.002962, 0.003393");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("472.7"); }
          fall_constraint ("scalar") { values ("472.7"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001611;
        rise_capacitance : 0.001768;
        fall_capacitance : 0.001453;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("761.7, 410.2, -644.5");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("761.7, 410.2, -644.5");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("-468.8, -293, 761.7");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("-468.8, -293, 761.7");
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
            values("198.1, 291.5, 615.9", \
              "644.8, 748.3, 1072", \
              "2410, 2600, 2950");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("88.85, 215.1, 701.5", \
              "115.8, 221.7, 701.3", \
              "305.1, 346.8, 729.7");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("322.2, 470.1, 985.7", \
              "790.7, 940.6, 1454", \
              "2699, 2855, 3370");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("103.8, 296.9, 962.6", \
              "104.5, 295.8, 962.8", \
              "126.1, 298.8, 963.1");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002922, 0.002941, 0.002881", \
              "0.002695, 0.002698, 0.002638", \
              "0.00348, 0.003424, 0.003316");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002742, 0.002795, 0.002777", \
              "0.002477, 0.002494, 0.002485", \
              "0.003012, 0.003035, 0.00305");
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
        capacitance : 0.001937;
        rise_capacitance : 0.00194;
        fall_capacitance : 0.001933;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001228, 0.001068, 0.001518");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001592, 0.00166, 0.001822");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("278"); }
          fall_constraint ("scalar") { values ("278"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005949;
        rise_capacitance : 0.006058;
        fall_capacitance : 0.005839;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("585.9, 234.4, -1523");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("585.9, 234.4, -996.1");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("585.9, 585.9, 1992");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 800, 5000");
            values("58.59, 58.59, 1289");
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
            values("291, 380.8, 705.6", \
              "785.3, 877.9, 1201", \
              "2658, 2749, 3074");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("85.08, 203.1, 690", \
              "76.99, 201.1, 689.3", \
              "100.7, 205.7, 689.2");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("234.5, 299.8, 508.7", \
              "722.6, 788.4, 997.7", \
              "2574, 2658, 2869");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("63.54, 130.9, 426.4", \
              "56.13, 129.1, 427.9", \
              "95.42, 137.5, 431.8");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002467, 0.002449, 0.002416", \
              "0.002281, 0.002267, 0.002214", \
              "0.002883, 0.002866, 0.002859");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00258, 0.002613, 0.002661", \
              "0.002245, 0.002255, 0.002275", \
              "0.002691, 0.002729, 0.002783");
          }
        }
      }
    }
}
