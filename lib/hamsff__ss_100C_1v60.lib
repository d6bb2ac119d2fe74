/* hamsff__ss_100C_1v60: hamsff flip-flops at ss_100C_1v60 (models ss, 100 C, VDD 1.60 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists
 * in ngspice; setup, hold, recovery and min_pulse_width by bisection on a
 * 10 % CLK->Q push-out criterion (removal: Q must not move).
 * Each search bisects 6 times over -(d+W)..2(d+W), d the CLK->Q delay at that clock slew and W
 * the two input ramps (0-100 %): resolution 3(d+W)/2^6.
 * Thresholds: delay 50 %, transition 20-80 %.  Do not edit: regenerate with make. */
library ("hamsff__ss_100C_1v60") {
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
    nom_temperature : 100;
    nom_voltage : 1.60;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100;
        voltage : 1.60;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_100C_1v60";
    default_max_transition : 3.0;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    voltage_map ("VPWR", 1.60);
    voltage_map ("VPB", 1.60);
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
      cell_leakage_power : 24.82;
      leakage_power () {
        value : 11.19;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.44;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 16.25;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 40.25;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 43.19;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.1;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 20.28;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.69;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.6;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 35.86;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 16.24;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.34;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 16.36;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.09;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 35.13;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.33;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.32;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.35;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.99;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 34.49;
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
        capacitance : 0.002198;
        rise_capacitance : 0.002197;
        fall_capacitance : 0.002199;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02063, 0.0202, 0.02174");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02964, 0.02943, 0.03147");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.3352"); }
          fall_constraint ("scalar") { values ("0.4785"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002095;
        rise_capacitance : 0.002103;
        fall_capacitance : 0.002088;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1975, 0.06338");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3976, 0.0929");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.121, 0.0929");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.1257, 0.2002");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.004625;
        rise_capacitance : 0.004603;
        fall_capacitance : 0.004646;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.2873, -0.484");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3591, 0.6107");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005017;
        rise_capacitance : 0.004922;
        fall_capacitance : 0.005111;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1383, -0.1793");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1383, 0.5011");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.4571, 0.5824, 0.9968", \
              "0.5538, 0.6791, 1.094", \
              "0.732, 0.8575, 1.272");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1221, 0.2861, 0.8963", \
              "0.1218, 0.2861, 0.8963", \
              "0.1225, 0.2858, 0.8962");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3958, 0.5396, 0.9745", \
              "0.489, 0.6329, 1.068", \
              "0.6649, 0.8091, 1.244");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1328, 0.2928, 0.871", \
              "0.1329, 0.2928, 0.8709", \
              "0.1338, 0.293, 0.8711");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("3.781, 0.5065, 0.9444", \
              "3.77, 0.5935, 1.032", \
              "3.766, 0.8113, 1.253");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("3.56, 3.448, 0.871", \
              "3.463, 3.346, 0.871", \
              "3.26, 3.131, 0.8735");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.09847, 0.2218, 0.6361", \
              "0.2007, 0.3282, 0.7423", \
              "0.3749, 0.6263, 1.115");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1145, 0.2928, 0.8616", \
              "0.1555, 0.3006, 0.8616", \
              "0.3328, 0.5087, 0.9255");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01934, 0.01938, 0.01957", \
              "0.01935, 0.01941, 0.01962", \
              "0.01914, 0.01937, 0.01942");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01973, 0.01997, 0.02009", \
              "0.01953, 0.01973, 0.01984", \
              "0.01958, 0.01978, 0.01988");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 44.66;
      leakage_power () {
        value : 27.42;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.89;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.32;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 48.39;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 79.14;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 33.71;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 33.11;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 50.74;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 33.08;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 99.75;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.45;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.07;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 26.61;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 28.03;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 97.83;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 30.97;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 31.6;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 30.87;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 31.73;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 101.4;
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
        capacitance : 0.008925;
        rise_capacitance : 0.008949;
        fall_capacitance : 0.0089;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01495, 0.01464, 0.01749");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.04059, 0.04055, 0.04448");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.4079"); }
          fall_constraint ("scalar") { values ("0.3942"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002053;
        rise_capacitance : 0.002297;
        fall_capacitance : 0.001809;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3941, 0.3251");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.4413, 0.2861");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.2715, -0.1177");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.288, -0.07555");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01223;
        rise_capacitance : 0.01214;
        fall_capacitance : 0.01232;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3941, 0.3251");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.288, -0.07555");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005189;
        rise_capacitance : 0.005093;
        fall_capacitance : 0.005285;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.08485, 0.0169");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.08485, 0.2861");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2684, 0.4034, 0.8189", \
              "0.3405, 0.4758, 0.8915", \
              "0.503, 0.6472, 1.067");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1383, 0.3009, 0.8156", \
              "0.139, 0.3013, 0.8156", \
              "0.1594, 0.3134, 0.8186");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3362, 0.5195, 1.145", \
              "0.4037, 0.5873, 1.213", \
              "0.5289, 0.7129, 1.339");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1588, 0.4062, 1.273", \
              "0.158, 0.406, 1.273", \
              "0.16, 0.4066, 1.273");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2399, 0.4262, 1.053", \
              "0.3408, 0.5285, 1.157", \
              "0.5301, 0.721, 1.352");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.153, 0.4039, 1.269", \
              "0.1542, 0.4043, 1.269", \
              "0.1654, 0.4079, 1.27");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1076, 0.2331, 0.65", \
              "0.2144, 0.3401, 0.7561", \
              "0.4056, 0.6465, 1.129");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1298, 0.3075, 0.8264", \
              "0.1634, 0.3133, 0.8263", \
              "0.3517, 0.5111, 0.887");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.03027, 0.03032, 0.03097", \
              "0.02925, 0.0293, 0.02987", \
              "0.03069, 0.03069, 0.03122");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01665, 0.01684, 0.01686", \
              "0.01612, 0.01623, 0.01621", \
              "0.01615, 0.01635, 0.0164");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 19.53;
      leakage_power () {
        value : 11.2;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.44;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.77;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.31;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 35.91;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.44;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.2;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.1;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.69;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 45.5;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.2;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.44;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.77;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.93;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 45.34;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.2;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.2;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.76;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.13;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 43.1;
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
        capacitance : 0.002196;
        rise_capacitance : 0.002206;
        fall_capacitance : 0.002186;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01462, 0.0144, 0.01607");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01957, 0.01965, 0.02166");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.3371"); }
          fall_constraint ("scalar") { values ("0.2526"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007099;
        rise_capacitance : 0.007761;
        fall_capacitance : 0.006438;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1846, -0.00074");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2276, 0.1567");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.03251, 0.2912");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.06714, -0.00074");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.004742;
        rise_capacitance : 0.004678;
        fall_capacitance : 0.004806;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1343, -0.00074");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.01679, 0.2693");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005093;
        rise_capacitance : 0.004998;
        fall_capacitance : 0.005189;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.01626, -0.2466");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1788, 0.4256");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.371, 0.5075, 0.925", \
              "0.4597, 0.5961, 1.014", \
              "0.6044, 0.7412, 1.158");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.137, 0.3024, 0.9021", \
              "0.1365, 0.3023, 0.902", \
              "0.1373, 0.3021, 0.9021");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3301, 0.4737, 0.9095", \
              "0.4182, 0.5617, 0.9976", \
              "0.5605, 0.7043, 1.14");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1334, 0.2961, 0.8753", \
              "0.1325, 0.2958, 0.8751", \
              "0.1336, 0.2964, 0.8753");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3199, 0.4663, 0.9031", \
              "0.4287, 0.5748, 1.012", \
              "0.6756, 0.8307, 1.272");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1339, 0.2926, 0.872", \
              "0.1337, 0.2928, 0.8718", \
              "0.1506, 0.3053, 0.8748");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.09979, 0.2238, 0.6377", \
              "0.2022, 0.33, 0.7436", \
              "0.3777, 0.6287, 1.117");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1147, 0.2939, 0.8763", \
              "0.1557, 0.3015, 0.8763", \
              "0.3339, 0.5093, 0.9396");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02064, 0.0208, 0.02177", \
              "0.02074, 0.021, 0.02204", \
              "0.02143, 0.02159, 0.02261");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02354, 0.02378, 0.02493", \
              "0.02339, 0.02358, 0.02473", \
              "0.02335, 0.02367, 0.02479");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 18.97;
      leakage_power () {
        value : 10.39;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 23.04;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 29.56;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.2;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.98;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 24.81;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.02;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.79;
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
        capacitance : 0.002418;
        rise_capacitance : 0.002426;
        fall_capacitance : 0.00241;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01761, 0.01736, 0.01895");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02384, 0.02383, 0.02596");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2582"); }
          fall_constraint ("scalar") { values ("0.378"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002163;
        rise_capacitance : 0.002172;
        fall_capacitance : 0.002154;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1874, 0.1209");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.302, 0.06463");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.1057, 0.06463");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.1193, 0.1209");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.4005, 0.5238, 0.9382", \
              "0.491, 0.6146, 1.029", \
              "0.6394, 0.7631, 1.177");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1201, 0.2863, 0.8996", \
              "0.1205, 0.2864, 0.8995", \
              "0.1203, 0.2862, 0.8995");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3067, 0.3998, 0.6552", \
              "0.3951, 0.4881, 0.7435", \
              "0.543, 0.6366, 0.8924");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.0945, 0.1821, 0.4941", \
              "0.09293, 0.1819, 0.4939", \
              "0.09568, 0.1825, 0.4942");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01979, 0.01997, 0.02004", \
              "0.01991, 0.01993, 0.02008", \
              "0.01957, 0.01978, 0.01983");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01598, 0.01605, 0.0161", \
              "0.01564, 0.0157, 0.01574", \
              "0.01571, 0.01581, 0.01589");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 22.27;
      leakage_power () {
        value : 18.34;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.43;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.54;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.98;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 22.68;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.52;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 27.42;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.25;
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
        capacitance : 0.007668;
        rise_capacitance : 0.0077;
        fall_capacitance : 0.007637;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01459, 0.01442, 0.01725");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.03749, 0.03744, 0.0416");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.3217"); }
          fall_constraint ("scalar") { values ("0.3377"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002014;
        rise_capacitance : 0.002283;
        fall_capacitance : 0.001744;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3192, 0.2423");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.4485, 0.3461");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.201, -0.05292");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.2637, -0.1544");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.196, 0.3215, 0.7345", \
              "0.279, 0.4064, 0.8198", \
              "0.4282, 0.5639, 0.9797");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1171, 0.2774, 0.7793", \
              "0.1201, 0.2788, 0.7793", \
              "0.1425, 0.2894, 0.7819");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.293, 0.4231, 0.8534", \
              "0.3607, 0.4898, 0.9209", \
              "0.4815, 0.6119, 1.044");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.102, 0.2686, 0.8611", \
              "0.1019, 0.2682, 0.8612", \
              "0.1036, 0.2693, 0.8619");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02225, 0.02246, 0.02344", \
              "0.02239, 0.02229, 0.02328", \
              "0.02461, 0.02465, 0.02565");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01779, 0.0183, 0.01839", \
              "0.0175, 0.01778, 0.01785", \
              "0.01751, 0.01796, 0.01822");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_leakage_power : 7.582;
      leakage_power () {
        value : 6.747;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.981;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.98;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.738;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.747;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.982;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.744;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.741;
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
        capacitance : 0.002408;
        rise_capacitance : 0.002419;
        fall_capacitance : 0.002396;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01463, 0.01453, 0.01618");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01878, 0.01873, 0.02087");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.2721"); }
          fall_constraint ("scalar") { values ("0.1854"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.006982;
        rise_capacitance : 0.0077;
        fall_capacitance : 0.006264;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1254, -0.08688");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1998, 0.1052");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.07135, 0.2376");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.06269, 0.04695");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.06;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3111, 0.4363, 0.8494", \
              "0.3997, 0.5245, 0.9377", \
              "0.5396, 0.6649, 1.078");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1043, 0.2675, 0.8782", \
              "0.1034, 0.2676, 0.8783", \
              "0.1046, 0.2673, 0.8783");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2525, 0.3467, 0.6026", \
              "0.3398, 0.4333, 0.6891", \
              "0.4771, 0.5716, 0.8279");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.07608, 0.1684, 0.4835", \
              "0.07487, 0.1678, 0.4834", \
              "0.07734, 0.1684, 0.4838");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01646, 0.01635, 0.0176", \
              "0.01638, 0.01646, 0.01766", \
              "0.0169, 0.01706, 0.01826");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01549, 0.0159, 0.01672", \
              "0.01536, 0.01567, 0.01648", \
              "0.01541, 0.01571, 0.01649");
          }
        }
      }
    }
}
