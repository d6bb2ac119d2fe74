/* hamsff__ss_025C_0v40: hamsff flip-flops at ss_025C_0v40 (models ss, 25 C, VDD 0.40 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 16 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to 2.0 % of the cell's CLK->Q
 * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one
 * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Search resolution (ns): hamsff__dfxtp_tg_1 5677/7106/1.223e+04.
 * Holds only the cells whose stated lowest supply (reports/stated_supply.csv) is at or below 0.40 V.
 * Do not edit: regenerate with make. */
library ("hamsff__ss_025C_0v40") {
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
    operating_conditions ("ss_025C_0v40") {
        process : 1;
        temperature : 25;
        voltage : 0.40;
        tree_type : balanced_tree;
    }
    default_operating_conditions : "ss_025C_0v40";
    default_max_transition : 5.54e+05;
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
        index_1 ("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
        index_2 ("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
    }
    lu_table_template ("hamsff_cons_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("2.98e+04, 1.28e+05, 5.54e+05");
        index_2 ("2.98e+04, 1.28e+05, 5.54e+05");
    }
    lu_table_template ("hamsff_mpw_3") {
        variable_1 : related_pin_transition;
        index_1 ("2.98e+04, 1.28e+05, 5.54e+05");
    }
    power_lut_template ("hamsff_pwr_7x7") {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
        index_2 ("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
    }
    power_lut_template ("hamsff_pwr_7") {
        variable_1 : input_transition_time;
        index_1 ("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
    }
    cell ("hamsff__dfxtp_tg_1") {
      area : 35.03;
      cell_footprint : "hamsff__dfxtp";
      cell_leakage_power : 7.704e-06;
      leakage_power () {
        value : 7.962e-06;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.245e-06;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.895e-06;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.588e-06;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.928e-06;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.342e-06;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.44e-06;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.233e-06;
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
        capacitance : 0.001905;
        rise_capacitance : 0.001905;
        fall_capacitance : 0.001904;
        max_transition : 5.54e+05;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.0008677, 0.000865, 0.0008606, 0.0008565, 0.0008512, 0.0008449, 0.0008377");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.001272, 0.001269, 0.001265, 0.001261, 0.001258, 0.001251, 0.001244");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            values("2.672e+05, 2.639e+05, 9.695e+05");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            values("3.707e+05, 4.056e+05, 9.695e+05");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.00593;
        rise_capacitance : 0.005924;
        fall_capacitance : 0.005935;
        max_transition : 5.54e+05;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.0002619, 0.0002608, 0.0002598, 0.0002592, 0.000259, 0.0002589, 0.0002583");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.001278, 0.001277, 0.001276, 0.001275, 0.001273, 0.001269, 0.001264");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("5.155e+04, 1.118e+05, 4.098e+05", \
              "-1.8e+04, 4.633e+04, 3.479e+05", \
              "-2.236e+05, -1.79e+05, 9.686e+04");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("1.28e+05, 1.921e+05, 4.864e+05", \
              "7.313e+04, 1.314e+05, 4.202e+05", \
              "-7.728e+04, -1.922e+04, 2.464e+05");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("5.306e+04, 1.219e+05, 4.421e+05", \
              "1.155e+05, 1.734e+05, 4.853e+05", \
              "3.598e+05, 3.332e+05, 6.115e+05");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("-6944, -6.991e+04, -2.631e+05", \
              "3.074e+04, -2.73e+04, -2.265e+05", \
              "1.512e+05, 9.175e+04, -1.468e+05");
          }
        }
      }
      pin ("Q") {
        direction : "output";
        function : "IQ";
        max_capacitance : 0.0846;
        max_transition : 5.54e+05;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        timing () {
          related_pin : "CLK";
          timing_type : "rising_edge";
          timing_sense : "non_unate";
          cell_rise ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("3.493e+05, 3.705e+05, 4.122e+05, 4.962e+05, 6.633e+05, 9.96e+05, 1.662e+06", \
              "3.618e+05, 3.829e+05, 4.248e+05, 5.087e+05, 6.759e+05, 1.008e+06, 1.675e+06", \
              "3.823e+05, 4.034e+05, 4.453e+05, 5.291e+05, 6.963e+05, 1.029e+06, 1.696e+06", \
              "4.155e+05, 4.366e+05, 4.784e+05, 5.624e+05, 7.296e+05, 1.062e+06, 1.729e+06", \
              "4.697e+05, 4.908e+05, 5.326e+05, 6.166e+05, 7.836e+05, 1.116e+06, 1.783e+06", \
              "5.503e+05, 5.715e+05, 6.133e+05, 6.973e+05, 8.645e+05, 1.197e+06, 1.863e+06", \
              "6.674e+05, 6.886e+05, 7.304e+05, 8.144e+05, 9.813e+05, 1.314e+06, 1.981e+06");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("9.786e+04, 1.27e+05, 1.848e+05, 3.009e+05, 5.314e+05, 9.858e+05, 1.894e+06", \
              "9.786e+04, 1.27e+05, 1.848e+05, 3.008e+05, 5.315e+05, 9.856e+05, 1.896e+06", \
              "9.786e+04, 1.27e+05, 1.848e+05, 3.008e+05, 5.314e+05, 9.858e+05, 1.896e+06", \
              "9.787e+04, 1.27e+05, 1.848e+05, 3.008e+05, 5.314e+05, 9.862e+05, 1.895e+06", \
              "9.786e+04, 1.27e+05, 1.848e+05, 3.008e+05, 5.314e+05, 9.858e+05, 1.895e+06", \
              "9.786e+04, 1.27e+05, 1.848e+05, 3.008e+05, 5.314e+05, 9.861e+05, 1.895e+06", \
              "9.786e+04, 1.27e+05, 1.848e+05, 3.008e+05, 5.314e+05, 9.856e+05, 1.896e+06");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("2.49e+05, 2.56e+05, 2.67e+05, 2.838e+05, 3.092e+05, 3.495e+05, 4.209e+05", \
              "2.626e+05, 2.697e+05, 2.807e+05, 2.976e+05, 3.23e+05, 3.633e+05, 4.347e+05", \
              "2.848e+05, 2.918e+05, 3.029e+05, 3.199e+05, 3.454e+05, 3.858e+05, 4.57e+05", \
              "3.2e+05, 3.271e+05, 3.383e+05, 3.553e+05, 3.808e+05, 4.213e+05, 4.925e+05", \
              "3.759e+05, 3.831e+05, 3.943e+05, 4.114e+05, 4.37e+05, 4.774e+05, 5.486e+05", \
              "4.579e+05, 4.65e+05, 4.763e+05, 4.934e+05, 5.19e+05, 5.595e+05, 6.307e+05", \
              "5.758e+05, 5.831e+05, 5.943e+05, 6.115e+05, 6.369e+05, 6.78e+05, 7.494e+05");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("4.896e+04, 5.25e+04, 5.877e+04, 7.03e+04, 9.212e+04, 1.355e+05, 2.269e+05", \
              "4.92e+04, 5.264e+04, 5.897e+04, 7.068e+04, 9.222e+04, 1.356e+05, 2.27e+05", \
              "4.95e+04, 5.309e+04, 5.933e+04, 7.097e+04, 9.245e+04, 1.358e+05, 2.27e+05", \
              "4.99e+04, 5.348e+04, 5.967e+04, 7.104e+04, 9.262e+04, 1.359e+05, 2.27e+05", \
              "5.023e+04, 5.374e+04, 5.995e+04, 7.153e+04, 9.285e+04, 1.36e+05, 2.271e+05", \
              "5.043e+04, 5.409e+04, 6.025e+04, 7.178e+04, 9.304e+04, 1.361e+05, 2.271e+05", \
              "5.065e+04, 5.413e+04, 6.029e+04, 7.184e+04, 9.302e+04, 1.36e+05, 2.272e+05");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("0.0009475, 0.0009465, 0.0009443, 0.0009409, 0.0009377, 0.0009357, 0.0009427", \
              "0.0009467, 0.0009462, 0.0009442, 0.0009396, 0.0009352, 0.0009347, 0.0009326", \
              "0.0009481, 0.0009472, 0.000946, 0.0009426, 0.0009401, 0.0009374, 0.0009356", \
              "0.0009523, 0.0009507, 0.0009489, 0.0009453, 0.0009413, 0.0009412, 0.0009419", \
              "0.0009572, 0.0009556, 0.0009535, 0.0009511, 0.0009495, 0.0009457, 0.0009473", \
              "0.0009662, 0.0009644, 0.0009627, 0.0009594, 0.0009556, 0.0009552, 0.0009537", \
              "0.0009749, 0.0009748, 0.0009723, 0.000969, 0.0009667, 0.0009629, 0.000965");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("0.0008799, 0.000882, 0.0008852, 0.0008871, 0.0008865, 0.0008858, 0.0008835", \
              "0.0008781, 0.0008805, 0.0008838, 0.0008856, 0.0008854, 0.0008844, 0.0008817", \
              "0.0008769, 0.000879, 0.0008819, 0.0008843, 0.000884, 0.0008824, 0.0008807", \
              "0.0008746, 0.0008772, 0.0008796, 0.0008814, 0.0008813, 0.0008802, 0.0008773", \
              "0.0008725, 0.0008746, 0.000877, 0.0008792, 0.0008797, 0.0008782, 0.0008758", \
              "0.0008691, 0.0008726, 0.0008752, 0.0008769, 0.0008784, 0.0008754, 0.0008732", \
              "0.000867, 0.0008696, 0.0008719, 0.0008742, 0.0008747, 0.0008748, 0.0008708");
          }
        }
      }
    }
}
