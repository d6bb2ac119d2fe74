/* hamsff__tt_025C_0v40: hamsff flip-flops at tt_025C_0v40 (models tt, 25 C, VDD 0.40 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 16 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to 2.0 % of the cell's CLK->Q
 * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one
 * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Search resolution (ns): hamsff__dfxtp_tg_1 832.6/990.5/1750.
 * Holds only the cells whose stated lowest supply (reports/stated_supply.csv) is at or below 0.40 V.
 * Do not edit: regenerate with make. */
library ("hamsff__tt_025C_0v40") {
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
    operating_conditions ("tt_025C_0v40") {
        process : 1;
        temperature : 25;
        voltage : 0.40;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "tt_025C_0v40";
    default_max_transition : 7.32e+04;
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
        index_1 ("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
        index_2 ("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
    }
    lu_table_template ("hamsff_cons_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("2.73e+03, 1.41e+04, 7.32e+04");
        index_2 ("2.73e+03, 1.41e+04, 7.32e+04");
    }
    lu_table_template ("hamsff_mpw_3") {
        variable_1 : related_pin_transition;
        index_1 ("2.73e+03, 1.41e+04, 7.32e+04");
    }
    power_lut_template ("hamsff_pwr_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
        index_2 ("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
    }
    power_lut_template ("hamsff_pwr_7") {
        variable_1 : input_transition_time;
        index_1 ("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_footprint : "hamsff__dfxtp";
      cell_leakage_power : 2.207e-05;
      leakage_power () {
        value : 2.087e-05;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.517e-05;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.496e-05;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.911e-05;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.087e-05;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.532e-05;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.042e-05;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.984e-05;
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
        capacitance : 0.001877;
        rise_capacitance : 0.001877;
        fall_capacitance : 0.001878;
        max_transition : 7.32e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.0008412, 0.0008403, 0.0008388, 0.0008369, 0.0008346, 0.0008321, 0.0008304");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.001055, 0.001053, 0.001052, 0.001049, 0.001047, 0.001044, 0.001042");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            values("3.507e+04, 3.405e+04, 1.281e+05");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            values("3.898e+04, 4.295e+04, 1.281e+05");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005896;
        rise_capacitance : 0.0059;
        fall_capacitance : 0.005892;
        max_transition : 7.32e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.0002803, 0.0002794, 0.0002786, 0.0002774, 0.0002764, 0.0002755, 0.0002749");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.001072, 0.001071, 0.00107, 0.001069, 0.001067, 0.001066, 0.001064");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("9763, 1.684e+04, 5.8e+04", \
              "1822, 8900, 5.006e+04", \
              "-3.267e+04, -2.656e+04, 1.211e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("1.51e+04, 2.29e+04, 6.389e+04", \
              "8057, 1.536e+04, 5.603e+04", \
              "-1.499e+04, -8094, 3.089e+04");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("7660, 1.314e+04, 5.75e+04", \
              "1.537e+04, 1.884e+04, 6.272e+04", \
              "5.207e+04, 4.591e+04, 8.027e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("-522.8, -7833, -3.564e+04", \
              "4804, -2506, -3.053e+04", \
              "2.533e+04, 1.899e+04, -1.505e+04");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0857;
        max_transition : 7.32e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("4.199e+04, 4.422e+04, 4.868e+04, 5.754e+04, 7.529e+04, 1.108e+05, 1.818e+05", \
              "4.333e+04, 4.557e+04, 5.002e+04, 5.888e+04, 7.663e+04, 1.121e+05, 1.831e+05", \
              "4.566e+04, 4.789e+04, 5.235e+04, 6.122e+04, 7.896e+04, 1.144e+05, 1.855e+05", \
              "4.967e+04, 5.191e+04, 5.636e+04, 6.523e+04, 8.297e+04, 1.184e+05, 1.895e+05", \
              "5.666e+04, 5.889e+04, 6.335e+04, 7.221e+04, 8.996e+04, 1.254e+05, 1.965e+05", \
              "6.868e+04, 7.091e+04, 7.536e+04, 8.423e+04, 1.02e+05, 1.374e+05, 2.085e+05", \
              "8.775e+04, 8.999e+04, 9.444e+04, 1.033e+05, 1.21e+05, 1.565e+05, 2.276e+05");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("1.136e+04, 1.454e+04, 2.093e+04, 3.37e+04, 5.927e+04, 1.102e+05, 2.119e+05", \
              "1.136e+04, 1.454e+04, 2.093e+04, 3.37e+04, 5.926e+04, 1.102e+05, 2.119e+05", \
              "1.136e+04, 1.454e+04, 2.093e+04, 3.37e+04, 5.927e+04, 1.102e+05, 2.119e+05", \
              "1.136e+04, 1.454e+04, 2.093e+04, 3.37e+04, 5.926e+04, 1.102e+05, 2.12e+05", \
              "1.136e+04, 1.454e+04, 2.093e+04, 3.369e+04, 5.926e+04, 1.102e+05, 2.12e+05", \
              "1.136e+04, 1.454e+04, 2.093e+04, 3.369e+04, 5.926e+04, 1.102e+05, 2.12e+05", \
              "1.136e+04, 1.454e+04, 2.093e+04, 3.371e+04, 5.926e+04, 1.102e+05, 2.12e+05");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("3.585e+04, 3.694e+04, 3.873e+04, 4.163e+04, 4.644e+04, 5.505e+04, 7.176e+04", \
              "3.724e+04, 3.832e+04, 4.012e+04, 4.301e+04, 4.782e+04, 5.644e+04, 7.311e+04", \
              "3.963e+04, 4.072e+04, 4.252e+04, 4.54e+04, 5.022e+04, 5.882e+04, 7.554e+04", \
              "4.375e+04, 4.484e+04, 4.664e+04, 4.952e+04, 5.435e+04, 6.296e+04, 7.963e+04", \
              "5.086e+04, 5.195e+04, 5.376e+04, 5.665e+04, 6.146e+04, 7.008e+04, 8.677e+04", \
              "6.292e+04, 6.401e+04, 6.58e+04, 6.869e+04, 7.351e+04, 8.213e+04, 9.881e+04", \
              "8.175e+04, 8.284e+04, 8.464e+04, 8.752e+04, 9.233e+04, 1.01e+05, 1.176e+05");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("7137, 7781, 9031, 1.155e+04, 1.691e+04, 2.851e+04, 5.3e+04", \
              "7146, 7789, 9031, 1.155e+04, 1.691e+04, 2.85e+04, 5.3e+04", \
              "7159, 7777, 9031, 1.154e+04, 1.691e+04, 2.85e+04, 5.301e+04", \
              "7153, 7791, 9038, 1.155e+04, 1.692e+04, 2.851e+04, 5.3e+04", \
              "7161, 7805, 9044, 1.156e+04, 1.692e+04, 2.851e+04, 5.301e+04", \
              "7179, 7810, 9046, 1.156e+04, 1.691e+04, 2.851e+04, 5.3e+04", \
              "7179, 7806, 9045, 1.157e+04, 1.691e+04, 2.85e+04, 5.3e+04");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("0.0007767, 0.0007761, 0.0007751, 0.000773, 0.0007709, 0.0007667, 0.0007554", \
              "0.0007767, 0.0007761, 0.000775, 0.0007733, 0.0007708, 0.0007667, 0.0007622", \
              "0.0007768, 0.0007765, 0.0007753, 0.0007735, 0.0007706, 0.0007669, 0.0007532", \
              "0.0007771, 0.0007769, 0.0007758, 0.0007734, 0.0007708, 0.0007678, 0.0007588", \
              "0.000779, 0.0007786, 0.0007773, 0.0007755, 0.0007731, 0.0007692, 0.000756", \
              "0.0007835, 0.000783, 0.0007821, 0.0007798, 0.0007776, 0.0007738, 0.0007645", \
              "0.0007927, 0.0007925, 0.0007912, 0.0007893, 0.0007871, 0.0007831, 0.0007674");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("0.0009024, 0.0009027, 0.0009035, 0.0009042, 0.0009034, 0.0009024, 0.0008996", \
              "0.0009019, 0.0009022, 0.0009028, 0.0009035, 0.0009026, 0.0009014, 0.0008996", \
              "0.0009011, 0.0009018, 0.0009022, 0.0009026, 0.0009019, 0.0009012, 0.0008986", \
              "0.0009001, 0.0009005, 0.0009012, 0.0009015, 0.000901, 0.0008999, 0.0008979", \
              "0.0008986, 0.0008991, 0.0008998, 0.0009002, 0.0008996, 0.0008984, 0.0008966", \
              "0.000897, 0.0008976, 0.0008981, 0.0008982, 0.0008978, 0.0008969, 0.000895", \
              "0.0008951, 0.0008956, 0.0008962, 0.0008964, 0.0008961, 0.0008952, 0.0008935");
          }
        }
      }
    }
}
