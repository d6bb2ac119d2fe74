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
      area : 70.07;
      cell_leakage_power : 0.0002863;
      leakage_power () {
        value : 8.131e-05;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0002537;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001262;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0003869;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0006536;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001886;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001689;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0006257;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0002345;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0009044;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.000112;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001581;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001202;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001978;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0004589;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001187;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001576;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001336;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001976;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.000448;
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
        capacitance : 0.001662;
        rise_capacitance : 0.001648;
        fall_capacitance : 0.001677;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001955, 0.001933, 0.001932");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002697, 0.002657, 0.002637");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("4761"); }
          fall_constraint ("scalar") { values ("8801"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001774;
        rise_capacitance : 0.001762;
        fall_capacitance : 0.001786;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("2829, 649.9");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("6007, 2480");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-1661, 620");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-2263, 1625");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.005663;
        rise_capacitance : 0.005617;
        fall_capacitance : 0.00571;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("3254, 649.9");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-2263, 649.9");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.003915;
        rise_capacitance : 0.003809;
        fall_capacitance : 0.004021;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1022, -2170");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("2173, 6201");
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
            values("5687, 7637, 1.444e+04", \
              "6197, 8145, 1.495e+04", \
              "9187, 1.113e+04, 1.793e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1593, 4414, 1.437e+04", \
              "1595, 4414, 1.437e+04", \
              "1589, 4414, 1.437e+04");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("5532, 6763, 1.066e+04", \
              "6033, 7264, 1.116e+04", \
              "8943, 1.018e+04, 1.407e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1235, 2463, 7527", \
              "1237, 2468, 7527", \
              "1238, 2468, 7527");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("5859, 7090, 1.099e+04", \
              "6293, 7528, 1.143e+04", \
              "9265, 1.05e+04, 1.441e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1252, 2471, 7554", \
              "1241, 2483, 7553", \
              "1242, 2486, 7553");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1220, 3193, 1.001e+04", \
              "1629, 3636, 1.045e+04", \
              "4603, 6575, 1.339e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1571, 4454, 1.443e+04", \
              "1568, 4454, 1.442e+04", \
              "1656, 4456, 1.442e+04");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001572, 0.001594, 0.001601", \
              "0.00158, 0.001603, 0.001609", \
              "0.001598, 0.001574, 0.001597");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001798, 0.001814, 0.001811", \
              "0.001803, 0.001821, 0.001816", \
              "0.001793, 0.001782, 0.001789");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_nand_1") {
      area : 55.05;
      cell_leakage_power : 0.001475;
      leakage_power () {
        value : 0.001337;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00135;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001369;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001312;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001248;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00156;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001514;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001592;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001536;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00142;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00144;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001547;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001493;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001577;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.00144;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001453;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001604;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001553;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001633;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001517;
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
        capacitance : 0.008518;
        rise_capacitance : 0.008493;
        fall_capacitance : 0.008543;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001219, 0.001087, 0.00123");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.003204, 0.00313, 0.003285");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1950"); }
          fall_constraint ("scalar") { values ("1615"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001972;
        rise_capacitance : 0.002196;
        fall_capacitance : 0.001748;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1453, -217.3");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1799, -215.4");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-833.9, 1077");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-1272, 1086");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.01181;
        rise_capacitance : 0.0118;
        fall_capacitance : 0.01182;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1590, -217.3");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-1272, 1086");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.004955;
        rise_capacitance : 0.004889;
        fall_capacitance : 0.005021;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("614.4, -1508");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("87.77, 3016");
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
            values("809.9, 1490, 3863", \
              "1231, 1903, 4277", \
              "3527, 4240, 6606");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("512.5, 1411, 4560", \
              "517.8, 1410, 4565", \
              "682.4, 1426, 4563");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("981, 1392, 2796", \
              "1438, 1844, 3250", \
              "3689, 4119, 5519");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("306.5, 771, 2495", \
              "305.9, 770.2, 2495", \
              "362.7, 772.1, 2492");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("851.3, 1260, 2670", \
              "1203, 1613, 3022", \
              "3542, 3998, 5404");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("298.7, 775.5, 2487", \
              "289, 771.4, 2492", \
              "365.1, 778.3, 2485");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("506.1, 1202, 3589", \
              "879, 1626, 4020", \
              "3150, 4157, 6540");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("556.2, 1462, 4609", \
              "563.1, 1470, 4626", \
              "1423, 1789, 4614");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002317, 0.002251, 0.002187", \
              "0.002007, 0.001946, 0.001922", \
              "0.002393, 0.002147, 0.002033");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001392, 0.001394, 0.001384", \
              "0.001396, 0.001398, 0.00139", \
              "0.001307, 0.001182, 0.001274");
          }
        }
      }
    }
    cell ("hamsff__dfbbp_tg_1") {
      area : 47.55;
      cell_leakage_power : 0.0001704;
      leakage_power () {
        value : 3.306e-05;
        when : "!CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 4.02e-05;
        when : "!CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.268e-05;
        when : "!CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0002026;
        when : "!CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0004799;
        when : "!CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.927e-05;
        when : "!CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.13e-05;
        when : "!CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0002121;
        when : "!CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.074e-05;
        when : "!CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0006161;
        when : "!CLK&D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.306e-05;
        when : "CLK&!D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 4.035e-05;
        when : "CLK&!D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.268e-05;
        when : "CLK&!D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.982e-05;
        when : "CLK&!D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0005925;
        when : "CLK&!D&!SET_B&!RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.245e-05;
        when : "CLK&D&SET_B&RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.219e-05;
        when : "CLK&D&SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.207e-05;
        when : "CLK&D&SET_B&!RESET_B&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.159e-05;
        when : "CLK&D&!SET_B&RESET_B&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0005843;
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
        capacitance : 0.001645;
        rise_capacitance : 0.001621;
        fall_capacitance : 0.00167;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001249, 0.001224, 0.001233");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001709, 0.001721, 0.001699");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("4602"); }
          fall_constraint ("scalar") { values ("5013"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.006764;
        rise_capacitance : 0.006658;
        fall_capacitance : 0.006871;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("2484, -306.1");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("2438, -1149");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("848.1, 4020");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-496.8, 2448");
          }
        }
      }
      pin ("RESET_B") {
        direction : "input";
        capacitance : 0.003652;
        rise_capacitance : 0.003586;
        fall_capacitance : 0.003718;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1739, -1224");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-124.2, 3366");
          }
        }
      }
      pin ("SET_B") {
        direction : "input";
        capacitance : 0.003984;
        rise_capacitance : 0.003874;
        fall_capacitance : 0.004094;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "recovery_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("212, -2871");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "removal_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("2438, 5743");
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
            values("4590, 6532, 1.332e+04", \
              "5064, 7006, 1.38e+04", \
              "7980, 9919, 1.671e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1644, 4432, 1.44e+04", \
              "1641, 4431, 1.44e+04", \
              "1642, 4429, 1.44e+04");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("4164, 5368, 9254", \
              "4575, 5781, 9668", \
              "7507, 8710, 1.26e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1177, 2446, 7529", \
              "1188, 2458, 7529", \
              "1189, 2449, 7530");
          }
        }
        timing () {
          related_pin : "RESET_B";
          timing_type : "clear";
          timing_sense : "positive_unate";
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("5452, 6646, 1.053e+04", \
              "5860, 7059, 1.094e+04", \
              "8854, 1.005e+04, 1.394e+04");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1184, 2449, 7544", \
              "1172, 2451, 7543", \
              "1174, 2451, 7543");
          }
        }
        timing () {
          related_pin : "SET_B";
          timing_type : "preset";
          timing_sense : "negative_unate";
          cell_rise ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1245, 3219, 1.003e+04", \
              "1655, 3663, 1.047e+04", \
              "4630, 6601, 1.342e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1597, 4477, 1.446e+04", \
              "1597, 4477, 1.446e+04", \
              "1680, 4478, 1.446e+04");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001639, 0.001628, 0.001625", \
              "0.001656, 0.001658, 0.001644", \
              "0.001656, 0.001637, 0.001646");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.002196, 0.002167, 0.002176", \
              "0.002203, 0.002192, 0.002192", \
              "0.002151, 0.002116, 0.002128");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_c2mos_1") {
      area : 40.04;
      cell_leakage_power : 0.0001445;
      leakage_power () {
        value : 7.808e-05;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0002072;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001801;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001571;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001111;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001529;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.0001178;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.000152;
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
        capacitance : 0.001873;
        rise_capacitance : 0.001853;
        fall_capacitance : 0.001893;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001483, 0.001465, 0.001445");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.002034, 0.002069, 0.001976");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("4111"); }
          fall_constraint ("scalar") { values ("7011"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001604;
        rise_capacitance : 0.0016;
        fall_capacitance : 0.001607;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1780, -309.1");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("4796, 1411");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-1020, 1411");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-2416, 618.1");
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
            values("4773, 6720, 1.352e+04", \
              "5252, 7192, 1.4e+04", \
              "8186, 1.011e+04, 1.692e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1601, 4426, 1.438e+04", \
              "1602, 4426, 1.438e+04", \
              "1593, 4424, 1.438e+04");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("4501, 5114, 6557", \
              "4952, 5567, 7007", \
              "7780, 8396, 9840");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("940.3, 1289, 3165", \
              "927.3, 1309, 3166", \
              "926.9, 1283, 3162");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001678, 0.00167, 0.001677", \
              "0.001693, 0.00168, 0.001685", \
              "0.001632, 0.001646, 0.001648");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.00141, 0.001423, 0.001416", \
              "0.001417, 0.001429, 0.001424", \
              "0.001363, 0.001381, 0.001367");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_nand_1") {
      area : 52.55;
      cell_leakage_power : 0.001113;
      leakage_power () {
        value : 0.001037;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001076;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001069;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001063;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001143;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001135;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001187;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 0.001193;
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
        capacitance : 0.007271;
        rise_capacitance : 0.007232;
        fall_capacitance : 0.00731;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001184, 0.001074, 0.001269");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.003093, 0.002975, 0.003159");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("1673"); }
          fall_constraint ("scalar") { values ("1505"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.001918;
        rise_capacitance : 0.002163;
        fall_capacitance : 0.001673;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1357, -852.8");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1800, -211.4");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-654.7, 1057");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-1314, 1066");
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
            values("606.4, 1297, 3672", \
              "1022, 1707, 4093", \
              "3264, 3977, 6344");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("451.5, 1366, 4477", \
              "452.3, 1366, 4506", \
              "618.4, 1384, 4466");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("923.3, 1202, 2157", \
              "1365, 1648, 2599", \
              "3586, 3858, 4822");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("200.1, 513.4, 1687", \
              "206.7, 519, 1685", \
              "237.5, 517.3, 1689");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001678, 0.001623, 0.001539", \
              "0.001542, 0.001467, 0.001428", \
              "0.001658, 0.001537, 0.001415");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001517, 0.001528, 0.00154", \
              "0.001504, 0.001519, 0.00152", \
              "0.001303, 0.001237, 0.001303");
          }
        }
      }
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 27.53;
      cell_leakage_power : 3.31e-05;
      leakage_power () {
        value : 2.968e-05;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.933e-05;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.603e-05;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.034e-05;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.968e-05;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.935e-05;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.913e-05;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 3.124e-05;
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
        capacitance : 0.001726;
        rise_capacitance : 0.001706;
        fall_capacitance : 0.001746;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.0009686, 0.0009528, 0.0009713");
          }
          fall_power ("hamsff_pwr_1") {
            index_1("50, 800, 5000");
            values("0.001443, 0.001506, 0.001546");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "min_pulse_width";
          rise_constraint ("scalar") { values ("3628"); }
          fall_constraint ("scalar") { values ("3816"); }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.00605;
        rise_capacitance : 0.006338;
        fall_capacitance : 0.005761;
        max_transition : 15000;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("1800, -1150");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("2075, -1045");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("877.8, 3658");
          }
          fall_constraint ("hamsff_cons_1") {
            index_1("50, 5000");
            values("-423.6, 2300");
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
            values("3443, 5360, 1.215e+04", \
              "3906, 5825, 1.261e+04", \
              "6810, 8732, 1.552e+04");
          }
          rise_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("1272, 4064, 1.405e+04", \
              "1277, 4065, 1.405e+04", \
              "1289, 4065, 1.405e+04");
          }
          cell_fall ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("3086, 3690, 5115", \
              "3504, 4121, 5540", \
              "6452, 7057, 8486");
          }
          fall_transition ("hamsff_del_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("766.9, 1158, 3053", \
              "770.1, 1170, 3050", \
              "767.6, 1160, 3053");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001175, 0.001225, 0.001223", \
              "0.001189, 0.001239, 0.001237", \
              "0.001178, 0.001211, 0.001224");
          }
          fall_power ("hamsff_pwr_2") {
            index_1("50, 800, 5000");
            index_2("0.002, 0.015, 0.06");
            values("0.001499, 0.001529, 0.001553", \
              "0.001501, 0.00153, 0.001544", \
              "0.001447, 0.001466, 0.00148");
          }
        }
      }
    }
}
