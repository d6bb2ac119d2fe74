/* hamsff__ff_025C_0v40: hamsff flip-flops at ff_025C_0v40 (models ff, 25 C, VDD 0.40 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 16 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to 2.0 % of the cell's CLK->Q
 * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one
 * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Search resolution (ns): hamsff__dfxtp_tg_1 165.4/187.8/286.8.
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
      cell_leakage_power : 7.298e-05;
      leakage_power () {
        value : 6.601e-05;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.564e-05;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.52e-05;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.455e-05;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.594e-05;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.578e-05;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.549e-05;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.52e-05;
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
        capacitance : 0.001899;
        rise_capacitance : 0.001898;
        fall_capacitance : 0.0019;
        max_transition : 9.33e+03;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.0008325, 0.0008313, 0.0008301, 0.0008285, 0.0008258, 0.0008231, 0.0008211");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.001047, 0.001046, 0.001045, 0.001044, 0.001041, 0.001039, 0.001037");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("473, 2.1e+03, 9.33e+03");
            values("7761, 7761, 1.633e+04");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("473, 2.1e+03, 9.33e+03");
            values("6375, 6461, 1.633e+04");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005701;
        rise_capacitance : 0.005702;
        fall_capacitance : 0.0057;
        max_transition : 9.33e+03;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.0002643, 0.0002634, 0.0002621, 0.000261, 0.0002597, 0.0002587, 0.0002575");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            values("0.001034, 0.001034, 0.001033, 0.001032, 0.001031, 0.001029, 0.001028");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("1585, 2617, 7625", \
              "378.3, 1503, 6512", \
              "-4286, -3369, 1550");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("1940, 3014, 8050", \
              "1273, 2145, 7042", \
              "-1523, -492.8, 4095");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("2500, 1891, 7081", \
              "3594, 2985, 7944", \
              "8399, 7544, 1.06e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("473, 2.1e+03, 9.33e+03");
            index_2("473, 2.1e+03, 9.33e+03");
            values("57.64, -836.1, -2734", \
              "969.6, -11.3, -2184", \
              "4582, 3597, 129.9");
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
            values("8957, 9247, 9783, 1.079e+04, 1.276e+04, 1.665e+04, 2.446e+04", \
              "9163, 9453, 9988, 1.1e+04, 1.296e+04, 1.685e+04, 2.466e+04", \
              "9502, 9792, 1.033e+04, 1.134e+04, 1.33e+04, 1.719e+04, 2.5e+04", \
              "1.006e+04, 1.035e+04, 1.088e+04, 1.189e+04, 1.386e+04, 1.774e+04, 2.555e+04", \
              "1.097e+04, 1.126e+04, 1.179e+04, 1.28e+04, 1.477e+04, 1.866e+04, 2.647e+04", \
              "1.248e+04, 1.277e+04, 1.331e+04, 1.432e+04, 1.628e+04, 2.017e+04, 2.798e+04", \
              "1.496e+04, 1.525e+04, 1.579e+04, 1.68e+04, 1.876e+04, 2.265e+04, 3.046e+04");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("1739, 2070, 2758, 4205, 7211, 1.331e+04, 2.559e+04", \
              "1739, 2070, 2758, 4205, 7212, 1.331e+04, 2.559e+04", \
              "1739, 2070, 2759, 4206, 7212, 1.331e+04, 2.56e+04", \
              "1739, 2070, 2758, 4206, 7212, 1.331e+04, 2.559e+04", \
              "1738, 2071, 2759, 4206, 7211, 1.331e+04, 2.559e+04", \
              "1739, 2071, 2758, 4206, 7212, 1.331e+04, 2.559e+04", \
              "1739, 2071, 2758, 4206, 7211, 1.331e+04, 2.559e+04");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("6736, 6984, 7437, 8271, 9867, 1.301e+04, 1.932e+04", \
              "6943, 7193, 7645, 8480, 1.008e+04, 1.322e+04, 1.953e+04", \
              "7287, 7536, 7990, 8824, 1.042e+04, 1.357e+04, 1.987e+04", \
              "7849, 8099, 8552, 9388, 1.098e+04, 1.412e+04, 2.044e+04", \
              "8777, 9025, 9479, 1.031e+04, 1.191e+04, 1.505e+04, 2.136e+04", \
              "1.031e+04, 1.056e+04, 1.101e+04, 1.185e+04, 1.344e+04, 1.658e+04, 2.289e+04", \
              "1.28e+04, 1.305e+04, 1.35e+04, 1.434e+04, 1.593e+04, 1.908e+04, 2.539e+04");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("1569, 1850, 2426, 3633, 6157, 1.13e+04, 2.171e+04", \
              "1569, 1850, 2426, 3635, 6157, 1.13e+04, 2.171e+04", \
              "1570, 1851, 2427, 3634, 6157, 1.13e+04, 2.171e+04", \
              "1571, 1851, 2427, 3635, 6157, 1.131e+04, 2.171e+04", \
              "1572, 1853, 2428, 3635, 6157, 1.131e+04, 2.171e+04", \
              "1573, 1853, 2430, 3636, 6158, 1.13e+04, 2.171e+04", \
              "1575, 1857, 2430, 3636, 6158, 1.131e+04, 2.171e+04");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("0.0007853, 0.0007855, 0.0007864, 0.0007855, 0.0007813, 0.0007733, 0.0007638", \
              "0.0007848, 0.0007856, 0.0007857, 0.0007855, 0.0007821, 0.0007733, 0.0007594", \
              "0.0007845, 0.0007852, 0.000786, 0.0007847, 0.0007816, 0.0007731, 0.0007608", \
              "0.0007845, 0.000785, 0.0007855, 0.0007849, 0.0007816, 0.0007729, 0.0007591", \
              "0.0007846, 0.0007848, 0.0007859, 0.0007853, 0.0007815, 0.0007727, 0.0007583", \
              "0.000785, 0.0007856, 0.0007858, 0.0007858, 0.0007819, 0.0007732, 0.00076", \
              "0.0007863, 0.0007871, 0.0007877, 0.0007869, 0.0007832, 0.0007746, 0.0007615");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("473, 777, 1.28e+03, 2.1e+03, 3.45e+03, 5.68e+03, 9.33e+03");
            index_2("0.00136, 0.00272, 0.00544, 0.0109, 0.0218, 0.0435, 0.0871");
            values("0.0008701, 0.0008707, 0.0008715, 0.0008706, 0.00087, 0.0008694, 0.0008676", \
              "0.00087, 0.0008706, 0.0008709, 0.0008709, 0.0008708, 0.0008691, 0.0008686", \
              "0.0008694, 0.0008701, 0.0008708, 0.0008704, 0.00087, 0.0008689, 0.0008691", \
              "0.0008692, 0.0008697, 0.00087, 0.00087, 0.0008694, 0.0008682, 0.0008679", \
              "0.0008687, 0.0008691, 0.0008695, 0.0008697, 0.0008687, 0.0008674, 0.0008677", \
              "0.0008677, 0.0008682, 0.0008683, 0.0008689, 0.0008676, 0.0008664, 0.0008667", \
              "0.0008663, 0.000867, 0.0008673, 0.0008674, 0.0008663, 0.0008652, 0.0008653");
          }
        }
      }
    }
}
