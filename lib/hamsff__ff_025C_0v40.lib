/* hamsff__ff_025C_0v40: hamsff flip-flops at ff_025C_0v40 (models ff, 25 C, VDD 0.40 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 16 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to 2.0 % of the cell's CLK->Q
 * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one
 * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Search resolution (ns): hamsff__dfxtp_tg_1 162.9/185.2/284.8.
 * Holds only the cells whose stated lowest supply (reports/stated_supply.csv) is at or below 0.40 V.
 * Do not edit: regenerate with make. */
library ("hamsff__ff_025C_0v40") {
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
    nom_voltage : 0.40;
    operating_conditions ("ff_025C_0v40") {
        process : 1;
        temperature : 25;
        voltage : 0.40;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ff_025C_0v40";
    default_max_transition : 9.33e+03;
    default_fanout_load : 1;
    default_cell_leakage_power : 0;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    voltage_map ("VPWR", 0.40);
    voltage_map ("VPB", 0.40);
    voltage_map ("VGND", 0);
    voltage_map ("VNB", 0);
    lu_table_template ("hamsff_del_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
        index_2 ("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
    }
    lu_table_template ("hamsff_cons_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("473, 2.1e+03, 9.33e+03");
        index_2 ("473, 2.1e+03, 9.33e+03");
    }
    lu_table_template ("hamsff_mpw_3") {
        variable_1 : related_pin_transition;
        index_1 ("473, 2.1e+03, 9.33e+03");
    }
    power_lut_template ("hamsff_pwr_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
        index_2 ("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
    }
    power_lut_template ("hamsff_pwr_7") {
        variable_1 : input_transition_time;
        index_1 ("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_footprint : "hamsff__dfxtp";
      cell_leakage_power : 7.314e-05;
      leakage_power () {
        value : 6.62e-05;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.589e-05;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.535e-05;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.476e-05;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.61e-05;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.588e-05;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.562e-05;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.53e-05;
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
        capacitance : 0.001941;
        rise_capacitance : 0.001941;
        fall_capacitance : 0.001942;
        max_transition : 9.33e+03;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.0008505, 0.0008491, 0.0008469, 0.000843, 0.0008383, 0.0008328, 0.0008273");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.001263, 0.001262, 0.00126, 0.001257, 0.001253, 0.001247, 0.001242");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("473, 2.1e+03, 9.33e+03");
            values("8060, 8016, 1.633e+04");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("473, 2.1e+03, 9.33e+03");
            values("6825, 6916, 1.633e+04");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005532;
        rise_capacitance : 0.005534;
        fall_capacitance : 0.00553;
        max_transition : 9.33e+03;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.0002322, 0.0002318, 0.0002304, 0.0002293, 0.0002281, 0.0002266, 0.000225");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.001207, 0.001206, 0.001205, 0.001204, 0.001202, 0.001201, 0.001199");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("1565, 2572, 7539", \
              "203.2, 1328, 6389", \
              "-4451, -3480, 1581");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("1650, 2635, 7630", \
              "1650, 2115, 6783", \
              "-476.4, 431.6, 4190");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("2889, 2111, 6959", \
              "3920, 3134, 7817", \
              "8682, 7896, 1.068e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("21.78, -642.3, -791.1", \
              "1041, 177.8, -589.7", \
              "4502, 3638, 996.3");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0871;
        max_transition : 9.33e+03;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("9757, 1.006e+04, 1.06e+04, 1.163e+04, 1.36e+04, 1.75e+04, 2.531e+04", \
              "9961, 1.026e+04, 1.081e+04, 1.183e+04, 1.38e+04, 1.77e+04, 2.551e+04", \
              "1.03e+04, 1.06e+04, 1.115e+04, 1.217e+04, 1.414e+04, 1.803e+04, 2.585e+04", \
              "1.085e+04, 1.115e+04, 1.17e+04, 1.272e+04, 1.469e+04, 1.859e+04, 2.64e+04", \
              "1.176e+04, 1.206e+04, 1.261e+04, 1.363e+04, 1.56e+04, 1.95e+04, 2.731e+04", \
              "1.327e+04, 1.357e+04, 1.412e+04, 1.514e+04, 1.711e+04, 2.101e+04, 2.882e+04", \
              "1.575e+04, 1.604e+04, 1.659e+04, 1.762e+04, 1.959e+04, 2.348e+04, 3.129e+04");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("1788, 2127, 2822, 4270, 7265, 1.334e+04, 2.559e+04", \
              "1788, 2127, 2822, 4270, 7263, 1.334e+04, 2.559e+04", \
              "1788, 2127, 2822, 4270, 7263, 1.334e+04, 2.559e+04", \
              "1788, 2127, 2822, 4270, 7265, 1.334e+04, 2.559e+04", \
              "1788, 2127, 2822, 4270, 7265, 1.334e+04, 2.559e+04", \
              "1788, 2127, 2822, 4270, 7265, 1.334e+04, 2.559e+04", \
              "1788, 2127, 2822, 4270, 7265, 1.334e+04, 2.559e+04");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("6600, 6847, 7300, 8143, 9744, 1.29e+04, 1.921e+04", \
              "6807, 7055, 7508, 8350, 9955, 1.31e+04, 1.941e+04", \
              "7152, 7399, 7852, 8695, 1.03e+04, 1.345e+04, 1.976e+04", \
              "7712, 7961, 8417, 9258, 1.086e+04, 1.401e+04, 2.032e+04", \
              "8641, 8890, 9345, 1.019e+04, 1.179e+04, 1.494e+04, 2.125e+04", \
              "1.018e+04, 1.043e+04, 1.088e+04, 1.173e+04, 1.333e+04, 1.648e+04, 2.279e+04", \
              "1.269e+04, 1.294e+04, 1.339e+04, 1.424e+04, 1.584e+04, 1.899e+04, 2.53e+04");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("1527, 1833, 2444, 3688, 6224, 1.136e+04, 2.174e+04", \
              "1528, 1834, 2444, 3688, 6226, 1.136e+04, 2.174e+04", \
              "1530, 1836, 2446, 3688, 6224, 1.136e+04, 2.173e+04", \
              "1533, 1839, 2448, 3690, 6225, 1.136e+04, 2.174e+04", \
              "1538, 1843, 2452, 3692, 6225, 1.136e+04, 2.173e+04", \
              "1545, 1850, 2457, 3695, 6228, 1.136e+04, 2.173e+04", \
              "1553, 1857, 2462, 3699, 6228, 1.136e+04, 2.173e+04");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("0.0009624, 0.0009635, 0.0009641, 0.0009654, 0.0009632, 0.0009536, 0.0009452", \
              "0.0009625, 0.0009634, 0.0009648, 0.0009653, 0.0009619, 0.0009547, 0.0009409", \
              "0.000962, 0.0009625, 0.0009639, 0.0009645, 0.0009621, 0.0009535, 0.0009413", \
              "0.0009621, 0.0009632, 0.0009643, 0.0009645, 0.0009619, 0.0009536, 0.0009414", \
              "0.0009617, 0.0009626, 0.0009636, 0.000964, 0.0009614, 0.0009535, 0.0009405", \
              "0.0009619, 0.0009627, 0.0009633, 0.0009637, 0.0009608, 0.0009536, 0.0009403", \
              "0.0009622, 0.000963, 0.0009642, 0.0009646, 0.0009616, 0.0009539, 0.0009436");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("0.0008207, 0.0008228, 0.0008251, 0.000828, 0.0008285, 0.0008266, 0.0008243", \
              "0.0008207, 0.0008229, 0.0008252, 0.0008274, 0.0008274, 0.0008266, 0.0008245", \
              "0.00082, 0.0008225, 0.0008247, 0.0008271, 0.0008271, 0.0008259, 0.0008253", \
              "0.0008192, 0.0008217, 0.0008247, 0.0008264, 0.000827, 0.0008245, 0.0008241", \
              "0.0008179, 0.0008204, 0.0008228, 0.000825, 0.0008252, 0.0008237, 0.0008227", \
              "0.0008165, 0.0008184, 0.0008209, 0.0008224, 0.0008228, 0.0008213, 0.0008203", \
              "0.000814, 0.0008158, 0.0008184, 0.0008203, 0.0008207, 0.000819, 0.0008179");
          }
        }
      }
    }
}
