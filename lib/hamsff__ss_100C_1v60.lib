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
      area : 70.07;
      cell_leakage_power : 19.88;
      leakage_power () {
        value : 0.04469;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.39;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.379;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 25.3;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 48.25;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.64;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.96;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 57.42;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.85;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 72.48;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 5.031;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.46;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 4.973;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.7;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 31.11;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 4.957;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.52;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 4.989;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.8;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 30.44;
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
        capacitance : 0.002177;
        rise_capacitance : 0.002173;
        fall_capacitance : 0.00218;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02223, 0.02188, 0.02198");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.03043, 0.03013, 0.03027");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.4455"); }
          fall_constraint ("scalar") { values ("0.706"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002308;
        rise_capacitance : 0.002297;
        fall_capacitance : 0.002319;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3674, 0.1408");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.5245, 0.2");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.2623, -0.08107");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.1513, 0.2829");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.007205;
        rise_capacitance : 0.007145;
        fall_capacitance : 0.007264;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.3674, 0.1408");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.2809, -0.001381");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004952;
        rise_capacitance : 0.004848;
        fall_capacitance : 0.005056;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1614, -0.2216");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2219, 0.6216");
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
            values("0.6396, 0.8164, 1.408", \
              "0.7539, 0.9307, 1.523", \
              "1.02, 1.197, 1.789");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1548, 0.3845, 1.213", \
              "0.1546, 0.3845, 1.213", \
              "0.1543, 0.3846, 1.214");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.5445, 0.7244, 1.269", \
              "0.6552, 0.835, 1.379", \
              "0.9145, 1.095, 1.639");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1629, 0.3573, 1.062", \
              "0.1634, 0.3572, 1.062", \
              "0.1632, 0.3572, 1.062");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.5096, 0.6945, 1.243", \
              "0.624, 0.8086, 1.357", \
              "0.9677, 1.154, 1.704");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.164, 0.3582, 1.062", \
              "0.164, 0.3589, 1.062", \
              "0.1685, 0.361, 1.063");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1395, 0.3164, 0.9081", \
              "0.2685, 0.4437, 1.036", \
              "0.6093, 0.8793, 1.482");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1551, 0.3959, 1.198", \
              "0.1669, 0.3955, 1.198", \
              "0.3393, 0.5086, 1.201");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.019, 0.01915, 0.01909", \
              "0.01908, 0.01923, 0.01912", \
              "0.01888, 0.01908, 0.01884");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01987, 0.02011, 0.02022", \
              "0.0198, 0.02004, 0.02015", \
              "0.01937, 0.01976, 0.01988");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 36.45;
      leakage_power () {
        value : 15.79;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.35;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 21.66;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 44.02;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 88.24;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.56;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.44;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 49.29;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 17.84;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 118.9;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.61;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.391;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.32;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.64;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 113.8;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.31;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.69;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 18.35;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 15.75;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 118.1;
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
        capacitance : 0.01119;
        rise_capacitance : 0.01118;
        fall_capacitance : 0.0112;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01597, 0.01548, 0.01529");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.04545, 0.04425, 0.04437");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1.055"); }
          fall_constraint ("scalar") { values ("0.9893"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002514;
        rise_capacitance : 0.003023;
        fall_capacitance : 0.002005;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.8683, 0.6408");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.9302, 0.8104");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.5523, -0.2259");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.6202, -0.3687");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01536;
        rise_capacitance : 0.01533;
        fall_capacitance : 0.01539;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.9427, 0.785");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.6947, -0.3687");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.006754;
        rise_capacitance : 0.00667;
        fall_capacitance : 0.006837;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2326, 0.07019");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2326, 0.5143");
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
            values("0.7001, 1.021, 1.987", \
              "0.7762, 1.097, 2.063", \
              "1.004, 1.33, 2.298");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3047, 0.671, 1.859", \
              "0.3047, 0.6704, 1.859", \
              "0.318, 0.6768, 1.86");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.8624, 1.294, 2.762", \
              "0.9426, 1.374, 2.842", \
              "1.143, 1.575, 3.044");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.393, 0.9679, 2.964", \
              "0.3927, 0.9679, 2.964", \
              "0.3936, 0.9682, 2.964");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.6407, 1.087, 2.563", \
              "0.756, 1.203, 2.68", \
              "1.129, 1.579, 3.06");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3639, 0.9394, 2.94", \
              "0.364, 0.9394, 2.941", \
              "0.3664, 0.9398, 2.942");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2773, 0.5685, 1.513", \
              "0.3943, 0.6859, 1.631", \
              "0.7867, 1.102, 2.046");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3207, 0.7237, 1.901", \
              "0.3165, 0.7232, 1.901", \
              "0.4585, 0.7693, 1.902");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.0349, 0.03531, 0.03461", \
              "0.03411, 0.03452, 0.03367", \
              "0.03417, 0.0345, 0.033");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.0192, 0.01933, 0.01784", \
              "0.01913, 0.01925, 0.0177", \
              "0.01885, 0.01898, 0.01726");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 9.576;
      leakage_power () {
        value : 0.04865;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.05134;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.3211;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.452;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 33.06;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04558;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04376;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.91;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.3017;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 44.19;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04865;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.05189;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.3213;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.3096;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 44.91;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04523;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.04621;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.2643;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.2064;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 44.9;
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
        capacitance : 0.002171;
        rise_capacitance : 0.002169;
        fall_capacitance : 0.002173;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01472, 0.0143, 0.01446");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02004, 0.01954, 0.01967");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.4823"); }
          fall_constraint ("scalar") { values ("0.3668"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.007493;
        rise_capacitance : 0.00795;
        fall_capacitance : 0.007036;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2187, -0.04412");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2603, 0.1474");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.09297, 0.2856");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.07952, 0.09547");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.004679;
        rise_capacitance : 0.004601;
        fall_capacitance : 0.004757;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.159, -0.1837");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.01988, 0.3747");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.005029;
        rise_capacitance : 0.004922;
        fall_capacitance : 0.005136;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.0186, -0.4055");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2603, 0.7003");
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
            values("0.5171, 0.7055, 1.299", \
              "0.627, 0.8154, 1.409", \
              "0.8457, 1.034, 1.628");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1738, 0.4009, 1.22", \
              "0.174, 0.4009, 1.22", \
              "0.1737, 0.4005, 1.22");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.4443, 0.6234, 1.168", \
              "0.5502, 0.7294, 1.274", \
              "0.7673, 0.9465, 1.492");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.163, 0.3606, 1.065", \
              "0.1629, 0.3607, 1.065", \
              "0.1626, 0.3603, 1.065");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.4548, 0.6368, 1.183", \
              "0.5849, 0.7668, 1.313", \
              "0.9902, 1.174, 1.722");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1622, 0.3571, 1.063", \
              "0.1623, 0.3569, 1.063", \
              "0.1669, 0.3602, 1.063");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1415, 0.319, 0.9102", \
              "0.2707, 0.4462, 1.038", \
              "0.6134, 0.882, 1.484");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1559, 0.3977, 1.216", \
              "0.1672, 0.3972, 1.216", \
              "0.3389, 0.509, 1.219");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02029, 0.02034, 0.02046", \
              "0.02048, 0.02053, 0.02059", \
              "0.02072, 0.02082, 0.02077");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02403, 0.0241, 0.02427", \
              "0.02381, 0.02387, 0.02403", \
              "0.02371, 0.02376, 0.02392");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 9.214;
      leakage_power () {
        value : 3.933;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 13.33;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.72;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 11.8;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 5.048;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.92;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 4.992;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.97;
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
        capacitance : 0.002393;
        rise_capacitance : 0.002391;
        fall_capacitance : 0.002396;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01769, 0.01717, 0.01727");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.02401, 0.02374, 0.0238");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.3513"); }
          fall_constraint ("scalar") { values ("0.5469"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002139;
        rise_capacitance : 0.002136;
        fall_capacitance : 0.002141;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2207, 0.08194");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.4479, 0.194");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.1723, 0.05697");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.1405, 0.2219");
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
            values("0.5424, 0.7177, 1.309", \
              "0.6524, 0.8278, 1.419", \
              "0.8815, 1.057, 1.648");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1537, 0.3847, 1.216", \
              "0.1541, 0.3844, 1.216", \
              "0.153, 0.3848, 1.216");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.4228, 0.5358, 0.8421", \
              "0.5301, 0.6433, 0.9496", \
              "0.7548, 0.8681, 1.175");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.1134, 0.2179, 0.5862", \
              "0.1143, 0.2177, 0.5863", \
              "0.1139, 0.2185, 0.5863");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01963, 0.01971, 0.01976", \
              "0.01956, 0.01964, 0.01961", \
              "0.01948, 0.01954, 0.01942");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01629, 0.01644, 0.01651", \
              "0.01607, 0.01619, 0.01625", \
              "0.01597, 0.0161, 0.01617");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 9.663;
      leakage_power () {
        value : 6.615;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 10.43;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.429;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.92;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 9.689;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.679;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 14.53;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 12.02;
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
        capacitance : 0.009298;
        rise_capacitance : 0.009295;
        fall_capacitance : 0.0093;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01722, 0.01668, 0.01646");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.04317, 0.04196, 0.04217");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.8043"); }
          fall_constraint ("scalar") { values ("0.9639"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.002475;
        rise_capacitance : 0.003018;
        fall_capacitance : 0.001932;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.7368, 0.5972");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("1.049, 0.9206");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.4094, -0.09084");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.5894, -0.2504");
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
            values("0.4855, 0.7806, 1.738", \
              "0.5792, 0.875, 1.834", \
              "0.8358, 1.141, 2.102");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2477, 0.6251, 1.775", \
              "0.2484, 0.6254, 1.775", \
              "0.2661, 0.6349, 1.776");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.7686, 1.071, 2.057", \
              "0.847, 1.149, 2.135", \
              "1.044, 1.348, 2.335");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.2244, 0.6066, 1.944", \
              "0.2244, 0.6065, 1.944", \
              "0.2253, 0.6081, 1.945");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02147, 0.02189, 0.02208", \
              "0.02167, 0.02208, 0.02223", \
              "0.02312, 0.02345, 0.02333");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.02134, 0.02202, 0.02195", \
              "0.02138, 0.02206, 0.02194", \
              "0.02119, 0.02187, 0.02165");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 27.53;
      cell_leakage_power : 0.03365;
      leakage_power () {
        value : 0.03412;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03717;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03223;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03077;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03411;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03748;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.03109;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0322;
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
        capacitance : 0.002254;
        rise_capacitance : 0.002254;
        fall_capacitance : 0.002254;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01205, 0.01173, 0.01184");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("0.04, 0.3, 1.2");
            values("0.01802, 0.0176, 0.01754");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("0.4011"); }
          fall_constraint ("scalar") { values ("0.3115"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.00714;
        rise_capacitance : 0.007626;
        fall_capacitance : 0.006655;
        max_transition : 3.0;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.1454, -0.1033");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.2717, 0.1215");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("0.07992, 0.2568");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("0.04, 1.2");
            values("-0.07268, 0.03431");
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
            values("0.4141, 0.5962, 1.21", \
              "0.5205, 0.7023, 1.316", \
              "0.7229, 0.9052, 1.519");
          }
          rise_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.133, 0.3729, 1.236", \
              "0.1328, 0.3728, 1.236", \
              "0.1332, 0.3729, 1.236");
          }
          cell_fall ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.3402, 0.4564, 0.7651", \
              "0.4443, 0.5603, 0.869", \
              "0.6462, 0.7622, 1.071");
          }
          fall_transition ("hamsff_del_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.09367, 0.2037, 0.5726", \
              "0.09573, 0.2042, 0.5727", \
              "0.09443, 0.204, 0.5725");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01585, 0.01582, 0.01588", \
              "0.01595, 0.01587, 0.01591", \
              "0.01626, 0.01615, 0.01615");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("0.04, 0.3, 1.2");
            index_2("0.002, 0.015, 0.06");
            values("0.01725, 0.01744, 0.01754", \
              "0.017, 0.01714, 0.01725", \
              "0.01693, 0.01713, 0.01718");
          }
        }
      }
    }
}
