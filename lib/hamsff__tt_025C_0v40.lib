/* hamsff__tt_025C_0v40: hamsff flip-flops at tt_025C_0v40 (models tt, 25 C, VDD 0.40 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 16 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to 2.0 % of the cell's CLK->Q
 * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one
 * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Search resolution (ns): hamsff__dfxtp_tg_1 762.1/922.5/1703.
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
      cell_leakage_power : 2.233e-05;
      leakage_power () {
        value : 2.087e-05;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.566e-05;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.5e-05;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 1.967e-05;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.091e-05;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.588e-05;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.044e-05;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 2.02e-05;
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
        capacitance : 0.001919;
        rise_capacitance : 0.001918;
        fall_capacitance : 0.001919;
        max_transition : 7.32e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.0008584, 0.000857, 0.0008534, 0.0008489, 0.0008433, 0.0008373, 0.0008317");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.001269, 0.001266, 0.001263, 0.001259, 0.001254, 0.001249, 0.001243");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            values("3.568e+04, 3.49e+04, 1.281e+05");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            values("4e+04, 4.575e+04, 1.281e+05");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.005727;
        rise_capacitance : 0.005729;
        fall_capacitance : 0.005725;
        max_transition : 7.32e+04;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.0002482, 0.0002468, 0.0002455, 0.0002439, 0.0002426, 0.0002414, 0.0002395");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            values("0.001245, 0.001244, 0.001243, 0.001242, 0.00124, 0.001238, 0.001234");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("7416, 1.441e+04, 5.567e+04", \
              "-1021, 6650, 4.835e+04", \
              "-3.267e+04, -2.802e+04, 1.017e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("1.286e+04, 1.986e+04, 6.073e+04", \
              "8812, 1.37e+04, 5.34e+04", \
              "-1.154e+04, -4673, 3.139e+04");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("9484, 1.345e+04, 5.677e+04", \
              "1.715e+04, 1.975e+04, 6.264e+04", \
              "5.377e+04, 4.8e+04, 8.096e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.73e+03, 1.41e+04, 7.32e+04");
            index_2("2.73e+03, 1.41e+04, 7.32e+04");
            values("-811, -7839, -3.462e+04", \
              "4400, -2628, -2.944e+04", \
              "2.448e+04, 1.825e+04, -1.436e+04");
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
            values("4.555e+04, 4.78e+04, 5.227e+04, 6.115e+04, 7.891e+04, 1.144e+05, 1.854e+05", \
              "4.688e+04, 4.913e+04, 5.36e+04, 6.248e+04, 8.024e+04, 1.157e+05, 1.868e+05", \
              "4.919e+04, 5.145e+04, 5.592e+04, 6.479e+04, 8.255e+04, 1.18e+05, 1.891e+05", \
              "5.317e+04, 5.543e+04, 5.99e+04, 6.878e+04, 8.654e+04, 1.22e+05, 1.931e+05", \
              "6.013e+04, 6.238e+04, 6.685e+04, 7.573e+04, 9.349e+04, 1.29e+05, 2e+05", \
              "7.215e+04, 7.441e+04, 7.889e+04, 8.776e+04, 1.055e+05, 1.41e+05, 2.12e+05", \
              "9.157e+04, 9.382e+04, 9.829e+04, 1.072e+05, 1.249e+05, 1.604e+05, 2.315e+05");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("1.095e+04, 1.413e+04, 2.052e+04, 3.329e+04, 5.884e+04, 1.098e+05, 2.115e+05", \
              "1.095e+04, 1.413e+04, 2.052e+04, 3.328e+04, 5.884e+04, 1.098e+05, 2.115e+05", \
              "1.095e+04, 1.413e+04, 2.052e+04, 3.329e+04, 5.884e+04, 1.098e+05, 2.114e+05", \
              "1.095e+04, 1.413e+04, 2.052e+04, 3.328e+04, 5.885e+04, 1.098e+05, 2.114e+05", \
              "1.095e+04, 1.413e+04, 2.052e+04, 3.329e+04, 5.884e+04, 1.098e+05, 2.116e+05", \
              "1.095e+04, 1.413e+04, 2.052e+04, 3.328e+04, 5.884e+04, 1.098e+05, 2.115e+05", \
              "1.095e+04, 1.413e+04, 2.052e+04, 3.328e+04, 5.884e+04, 1.098e+05, 2.116e+05");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("3.25e+04, 3.353e+04, 3.526e+04, 3.81e+04, 4.291e+04, 5.156e+04, 6.832e+04", \
              "3.389e+04, 3.492e+04, 3.665e+04, 3.95e+04, 4.431e+04, 5.296e+04, 6.971e+04", \
              "3.631e+04, 3.734e+04, 3.908e+04, 4.193e+04, 4.674e+04, 5.539e+04, 7.216e+04", \
              "4.049e+04, 4.153e+04, 4.327e+04, 4.613e+04, 5.094e+04, 5.961e+04, 7.635e+04", \
              "4.771e+04, 4.876e+04, 5.051e+04, 5.337e+04, 5.819e+04, 6.687e+04, 8.363e+04", \
              "5.999e+04, 6.105e+04, 6.281e+04, 6.568e+04, 7.05e+04, 7.918e+04, 9.594e+04", \
              "7.946e+04, 8.052e+04, 8.229e+04, 8.516e+04, 9e+04, 9.868e+04, 1.154e+05");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("6773, 7557, 9039, 1.188e+04, 1.756e+04, 2.937e+04, 5.39e+04", \
              "6788, 7564, 9050, 1.188e+04, 1.757e+04, 2.937e+04, 5.39e+04", \
              "6811, 7589, 9072, 1.19e+04, 1.758e+04, 2.938e+04, 5.39e+04", \
              "6853, 7638, 9111, 1.193e+04, 1.76e+04, 2.938e+04, 5.39e+04", \
              "6913, 7687, 9158, 1.197e+04, 1.762e+04, 2.938e+04, 5.39e+04", \
              "6978, 7754, 9206, 1.2e+04, 1.764e+04, 2.939e+04, 5.39e+04", \
              "7012, 7779, 9229, 1.202e+04, 1.764e+04, 2.939e+04, 5.39e+04");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("0.0009456, 0.0009445, 0.0009431, 0.000942, 0.000939, 0.0009345, 0.0009274", \
              "0.0009452, 0.0009441, 0.0009433, 0.0009401, 0.0009382, 0.0009345, 0.0009253", \
              "0.0009445, 0.0009445, 0.0009435, 0.0009407, 0.0009386, 0.0009343, 0.0009273", \
              "0.0009455, 0.0009451, 0.000944, 0.0009415, 0.0009391, 0.0009353, 0.0009291", \
              "0.0009473, 0.000947, 0.000946, 0.0009435, 0.0009411, 0.0009372, 0.0009305", \
              "0.0009533, 0.0009531, 0.0009517, 0.0009493, 0.0009468, 0.0009433, 0.0009373", \
              "0.0009648, 0.0009644, 0.0009632, 0.0009612, 0.0009587, 0.0009549, 0.0009434");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("2.73e+03, 4.72e+03, 8.17e+03, 1.41e+04, 2.44e+04, 4.23e+04, 7.32e+04");
            index_2("0.00134, 0.00268, 0.00536, 0.0107, 0.0214, 0.0428, 0.0857");
            values("0.0008521, 0.0008539, 0.0008571, 0.0008592, 0.0008585, 0.0008563, 0.0008526", \
              "0.0008521, 0.0008537, 0.0008566, 0.0008585, 0.0008582, 0.000856, 0.0008538", \
              "0.0008503, 0.0008529, 0.0008558, 0.0008572, 0.000857, 0.0008551, 0.0008525", \
              "0.0008488, 0.000851, 0.0008538, 0.0008553, 0.0008553, 0.0008528, 0.0008502", \
              "0.0008463, 0.0008487, 0.0008515, 0.0008528, 0.0008526, 0.0008505, 0.0008479", \
              "0.0008434, 0.0008458, 0.0008483, 0.0008497, 0.0008497, 0.000848, 0.0008453", \
              "0.0008398, 0.0008421, 0.0008445, 0.0008463, 0.0008468, 0.0008453, 0.0008428");
          }
        }
      }
    }
}
