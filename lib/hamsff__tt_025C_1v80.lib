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
      area : 70.07;
      cell_leakage_power : 37.59;
      leakage_power () {
        value : 0.0136;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 32.91;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.87;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 37.56;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 89.36;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.69;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.57;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 123.4;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 32.09;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 133.7;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.501;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.75;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.374;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 52.99;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.487;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.76;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.375;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.07;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 56.34;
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
        capacitance : 0.002225;
        rise_capacitance : 0.002225;
        fall_capacitance : 0.002224;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02769, 0.02749, 0.02752");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.0389, 0.03868, 0.03896");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2824"); }
          fall_constraint ("scalar") { values ("0.4582"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002351;
        rise_capacitance : 0.002345;
        fall_capacitance : 0.002356;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1794, 0.156");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.3333, 0.2054");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.1494, -0.07973");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.08968, 0.08327");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.007331;
        rise_capacitance : 0.007274;
        fall_capacitance : 0.007387;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1794, 0.156");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.1666, -0.0621");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005045;
        rise_capacitance : 0.004943;
        fall_capacitance : 0.005147;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.05746, -0.07973");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1609, 0.3479");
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
            values("0.4092, 0.5366, 0.966", \
              "0.4596, 0.5871, 1.016", \
              "0.5745, 0.702, 1.131");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1086, 0.2797, 0.8913", \
              "0.1085, 0.2796, 0.8913", \
              "0.1086, 0.2798, 0.8913");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.3402, 0.4522, 0.7816", \
              "0.3886, 0.5006, 0.83", \
              "0.4995, 0.6116, 0.9411");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1021, 0.2207, 0.6462", \
              "0.1022, 0.2208, 0.6462", \
              "0.102, 0.2209, 0.6463");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.321, 0.4365, 0.7688", \
              "0.3751, 0.4905, 0.8228", \
              "0.5423, 0.6578, 0.9905");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1028, 0.2218, 0.647", \
              "0.103, 0.2218, 0.647", \
              "0.1047, 0.2223, 0.647");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.096, 0.2235, 0.6525", \
              "0.1558, 0.283, 0.7124", \
              "0.331, 0.4922, 0.9208");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1122, 0.291, 0.8362", \
              "0.1158, 0.2908, 0.8362", \
              "0.2, 0.3303, 0.8361");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02322, 0.02346, 0.01934", \
              "0.02328, 0.02352, 0.0188", \
              "0.02311, 0.02334, 0.01695");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02428, 0.02457, 0.02461", \
              "0.02425, 0.02454, 0.02456", \
              "0.02394, 0.02417, 0.02416");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 73.31;
      leakage_power () {
        value : 30.06;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 16.4;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 46.29;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 83.68;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 179.1;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.37;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.6;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 102;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 33.04;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 250.8;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.12;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.678;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.52;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.62;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 243.2;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.05;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.86;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 35.73;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.91;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 255.3;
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
        capacitance : 0.01132;
        rise_capacitance : 0.01131;
        fall_capacitance : 0.01132;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.0197, 0.01925, 0.0187");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.06082, 0.05966, 0.0604");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.6715"); }
          fall_constraint ("scalar") { values ("0.6715"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002527;
        rise_capacitance : 0.003056;
        fall_capacitance : 0.001998;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.5309, 0.4612");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.629, 0.577");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.3145, -0.1812");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.3792, -0.2851");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01551;
        rise_capacitance : 0.01549;
        fall_capacitance : 0.01554;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.6219, 0.4612");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.4247, -0.2851");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.006836;
        rise_capacitance : 0.006752;
        fall_capacitance : 0.00692;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1324, 0.04624");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1821, 0.3495");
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
            values("0.4451, 0.6875, 1.445", \
              "0.48, 0.7224, 1.48", \
              "0.5823, 0.8261, 1.585");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2193, 0.5157, 1.397", \
              "0.2192, 0.5155, 1.397", \
              "0.2249, 0.5172, 1.397");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.5288, 0.7761, 1.612", \
              "0.5658, 0.8132, 1.649", \
              "0.6548, 0.9026, 1.739");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2284, 0.557, 1.702", \
              "0.2284, 0.557, 1.702", \
              "0.2289, 0.5572, 1.701");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.4166, 0.6748, 1.517", \
              "0.4721, 0.7304, 1.572", \
              "0.6734, 0.9328, 1.785");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2085, 0.5392, 1.69", \
              "0.2084, 0.5392, 1.69", \
              "0.2093, 0.5393, 1.692");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2177, 0.447, 1.17", \
              "0.2734, 0.5037, 1.227", \
              "0.4812, 0.7092, 1.43");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2618, 0.5686, 1.398", \
              "0.2605, 0.5684, 1.389", \
              "0.2975, 0.5709, 1.358");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.04384, 0.04444, 0.01944", \
              "0.04299, 0.04361, 0.0165", \
              "0.04271, 0.04323, 0.00886");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02397, 0.02409, 0.0214", \
              "0.02384, 0.02397, 0.02119", \
              "0.02319, 0.02334, 0.02039");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 17.32;
      leakage_power () {
        value : 0.01895;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02171;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.1139;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.59;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 58.57;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01642;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01893;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.08;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.1517;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 82.51;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01894;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.02171;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.147;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.1775;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 82.82;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0163;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01894;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.1286;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.1236;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 82.78;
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
        capacitance : 0.002217;
        rise_capacitance : 0.002214;
        fall_capacitance : 0.00222;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01836, 0.01794, 0.0181");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.0257, 0.02537, 0.02561");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.3202"); }
          fall_constraint ("scalar") { values ("0.2296"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007305;
        rise_capacitance : 0.007822;
        fall_capacitance : 0.006788;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1289, -0.00452");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1472, 0.04289");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.05257, 0.1827");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.04687, -0.00452");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.004767;
        rise_capacitance : 0.00469;
        fall_capacitance : 0.004844;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.05858, -0.07569");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.02343, 0.1378");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005119;
        rise_capacitance : 0.005015;
        fall_capacitance : 0.005223;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.04205, -0.1669");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1787, 0.3226");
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
            values("0.3328, 0.4665, 0.8962", \
              "0.3812, 0.515, 0.9446", \
              "0.4713, 0.605, 1.035");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1208, 0.2914, 0.896", \
              "0.1209, 0.2914, 0.896", \
              "0.1207, 0.2914, 0.896");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2778, 0.3895, 0.7201", \
              "0.3244, 0.4362, 0.7668", \
              "0.4134, 0.5251, 0.8559");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1017, 0.2237, 0.6496", \
              "0.1015, 0.2236, 0.6496", \
              "0.1012, 0.2234, 0.6496");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2834, 0.3978, 0.7289", \
              "0.3438, 0.4581, 0.7894", \
              "0.5416, 0.6567, 0.9888");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.104, 0.2221, 0.6478", \
              "0.104, 0.2221, 0.6478", \
              "0.1067, 0.2233, 0.6479");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09714, 0.2249, 0.6538", \
              "0.1571, 0.2846, 0.7138", \
              "0.3328, 0.4937, 0.9222");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1131, 0.2927, 0.8509", \
              "0.1163, 0.2925, 0.8509", \
              "0.2004, 0.3313, 0.8507");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02506, 0.02516, 0.02206", \
              "0.02521, 0.02531, 0.02172", \
              "0.02547, 0.02561, 0.02094");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02948, 0.02959, 0.02985", \
              "0.02939, 0.02949, 0.02974", \
              "0.02909, 0.02926, 0.02952");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 18;
      leakage_power () {
        value : 6.782;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.87;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.72;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.07;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.452;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.79;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.515;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.8;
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
        capacitance : 0.00244;
        rise_capacitance : 0.002438;
        fall_capacitance : 0.002441;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02223, 0.02162, 0.02167");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.0306, 0.03035, 0.03072");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2171"); }
          fall_constraint ("scalar") { values ("0.3541"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002185;
        rise_capacitance : 0.002181;
        fall_capacitance : 0.00219;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1301, 0.06048");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.2812, 0.1413");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.09696, 0.00301");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.08277, 0.06048");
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
            values("0.3469, 0.4734, 0.9025", \
              "0.3952, 0.5217, 0.9508", \
              "0.4891, 0.6157, 1.045");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1083, 0.2812, 0.8946", \
              "0.1083, 0.2812, 0.8946", \
              "0.1079, 0.2811, 0.8946");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.2628, 0.3372, 0.5367", \
              "0.3095, 0.3839, 0.5835", \
              "0.4013, 0.4758, 0.6755");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.07416, 0.1422, 0.3783", \
              "0.07379, 0.1421, 0.3783", \
              "0.07357, 0.1422, 0.3784");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02392, 0.02412, 0.02048", \
              "0.02394, 0.02416, 0.02002", \
              "0.02377, 0.02406, 0.01877");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.0197, 0.01987, 0.01989", \
              "0.01956, 0.01972, 0.01973", \
              "0.01946, 0.01957, 0.01957");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 15.04;
      leakage_power () {
        value : 8.88;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 16.15;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.657;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.09;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.44;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.59;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.82;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.69;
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
        capacitance : 0.009374;
        rise_capacitance : 0.009374;
        fall_capacitance : 0.009373;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02144, 0.02092, 0.02035");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.05694, 0.05565, 0.05631");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.5442"); }
          fall_constraint ("scalar") { values ("0.6501"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002487;
        rise_capacitance : 0.003049;
        fall_capacitance : 0.001925;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.4541, 0.3679");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.6956, 0.6274");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.2368, -0.03883");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.4022, -0.2151");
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
            values("0.3173, 0.5471, 1.305", \
              "0.3609, 0.5911, 1.35", \
              "0.4811, 0.7141, 1.475");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1848, 0.4823, 1.338", \
              "0.1851, 0.4824, 1.338", \
              "0.193, 0.4852, 1.338");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.4843, 0.6639, 1.236", \
              "0.5201, 0.6997, 1.272", \
              "0.6072, 0.7874, 1.36");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.1323, 0.3542, 1.131", \
              "0.1322, 0.3543, 1.131", \
              "0.133, 0.3548, 1.131");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02666, 0.02726, 0.01291", \
              "0.02698, 0.02758, 0.01154", \
              "0.02862, 0.02915, 0.007315");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02684, 0.02771, 0.02628", \
              "0.02683, 0.02769, 0.02616", \
              "0.02656, 0.02742, 0.0256");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 27.53;
      cell_leakage_power : 0.01369;
      leakage_power () {
        value : 0.01364;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01642;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01111;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01364;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01364;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01641;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01099;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.01365;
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
        capacitance : 0.002297;
        rise_capacitance : 0.002297;
        fall_capacitance : 0.002297;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.01528, 0.01483, 0.01489");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.02, 0.15, 0.6");
            values("0.02332, 0.02301, 0.02312");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2578"); }
          fall_constraint ("scalar") { values ("0.2177"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007058;
        rise_capacitance : 0.007595;
        fall_capacitance : 0.006521;
        max_transition : 1.5;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.05385, -0.03222");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.1533, 0.1052");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("0.04509, 0.1735");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.02, 0.6");
            values("-0.04308, 0.03784");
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
            values("0.2732, 0.4059, 0.8543", \
              "0.3199, 0.4527, 0.9011", \
              "0.4009, 0.5336, 0.982");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.09537, 0.2749, 0.9177", \
              "0.09517, 0.275, 0.9177", \
              "0.09529, 0.275, 0.9177");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.217, 0.2938, 0.496", \
              "0.2624, 0.3391, 0.5413", \
              "0.3435, 0.4202, 0.6224");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.06109, 0.134, 0.3709", \
              "0.06164, 0.1338, 0.3709", \
              "0.06145, 0.1338, 0.3708");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.01966, 0.01954, 0.01617", \
              "0.01971, 0.01963, 0.0158", \
              "0.02009, 0.01992, 0.01514");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.02, 0.15, 0.6");
            index_2("0.002, 0.015, 0.06");
            values("0.02127, 0.02145, 0.02166", \
              "0.02111, 0.02131, 0.02152", \
              "0.02092, 0.02107, 0.02137");
          }
        }
      }
    }
}
