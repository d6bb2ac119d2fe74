/* hamsff__ss_025C_0v40: hamsff flip-flops at ss_025C_0v40 (models ss, 25 C, VDD 0.40 V).
 * Written by char/char.tcl + char/write_lib.tcl from the Magic-extracted R+C netlists in ngspice.
 * Slew index: kit clkbuf_16 into one inv_1 up to kit inv_1 into 16 inv_1; load index: one to
 * 64 kit inv_1 inputs (char/index.tcl, measured at this corner).
 * Setup, hold, recovery, non_seq_hold and min_pulse_width: 10 % CLK->Q push-out criterion;
 * removal and non_seq_setup: Q within 10 % of VDD of its level.  Every constraint bracketed to 2.0 % of the cell's CLK->Q
 * (smaller of rise and fall, middle load) at the row's related-pin slew (its search resolution, ns, below, one
 * value per row of the constraint tables); the passing end is written.  Thresholds: delay 50 %, transition 20-80 %.
 * Search resolution (ns): hamsff__dfxtp_tg_1 6374/7756/1.27e+04.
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
      cell_leakage_power : 7.628e-06;
      leakage_power () {
        value : 7.905e-06;
        when : "!CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.178e-06;
        when : "!CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.669e-06;
        when : "!CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 6.574e-06;
        when : "!CLK&D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.836e-06;
        when : "CLK&!D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 8.322e-06;
        when : "CLK&!D&Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.389e-06;
        when : "CLK&D&!Q";
        related_pg_pin : "VPWR";
      }
      leakage_power () {
        value : 7.153e-06;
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
        capacitance : 0.001862;
        rise_capacitance : 0.001864;
        fall_capacitance : 0.001861;
        max_transition : 5.54e+05;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.0008518, 0.0008505, 0.000849, 0.0008473, 0.0008447, 0.0008419, 0.0008391");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.001061, 0.001059, 0.001057, 0.001055, 0.001052, 0.001049, 0.001045");
          }
        }
        timing () {
          related_pin : "CLK";
          related_output_pin : "Q";
          timing_type : "min_pulse_width";
          rise_constraint ("hamsff_mpw_3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            values("2.641e+05, 2.606e+05, 9.695e+05");
          }
          fall_constraint ("hamsff_mpw_3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            values("3.589e+05, 3.816e+05, 9.695e+05");
          }
        }
      }
      pin ("D") {
        direction : "input";
        capacitance : 0.006119;
        rise_capacitance : 0.006134;
        fall_capacitance : 0.006105;
        max_transition : 5.54e+05;
        related_ground_pin : "VGND";
        related_power_pin : "VPWR";
        internal_power () {
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.0002961, 0.0002953, 0.0002948, 0.0002944, 0.0002937, 0.0002945, 0.0002941");
          }
          fall_power ("hamsff_pwr_7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            values("0.001105, 0.001104, 0.001104, 0.001102, 0.0011, 0.001098, 0.001093");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "setup_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("7.439e+04, 1.34e+05, 4.315e+05", \
              "8992, 6.539e+04, 3.631e+05", \
              "-2.051e+05, -1.613e+05, 1.197e+05");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("1.483e+05, 2.163e+05, 5.129e+05", \
              "8.279e+04, 1.49e+05, 4.436e+05", \
              "-9.917e+04, -3.315e+04, 2.491e+05");
          }
        }
        timing () {
          related_pin : "CLK";
          timing_type : "hold_rising";
          rise_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("4.751e+04, 1.184e+05, 4.446e+05", \
              "1.063e+05, 1.657e+05, 4.842e+05", \
              "3.463e+05, 3.127e+05, 5.985e+05");
          }
          fall_constraint ("hamsff_cons_3x3") {
            index_1("2.98e+04, 1.28e+05, 5.54e+05");
            index_2("2.98e+04, 1.28e+05, 5.54e+05");
            values("-8183, -7.006e+04, -2.662e+05", \
              "3.678e+04, -2.926e+04, -2.308e+05", \
              "1.632e+05, 9.713e+04, -1.483e+05");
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
            values("3.232e+05, 3.442e+05, 3.859e+05, 4.696e+05, 6.368e+05, 9.692e+05, 1.636e+06", \
              "3.359e+05, 3.569e+05, 3.986e+05, 4.823e+05, 6.495e+05, 9.816e+05, 1.648e+06", \
              "3.566e+05, 3.776e+05, 4.193e+05, 5.03e+05, 6.701e+05, 1.002e+06, 1.669e+06", \
              "3.901e+05, 4.111e+05, 4.528e+05, 5.365e+05, 7.036e+05, 1.036e+06, 1.703e+06", \
              "4.441e+05, 4.651e+05, 5.068e+05, 5.905e+05, 7.577e+05, 1.09e+06, 1.757e+06", \
              "5.235e+05, 5.445e+05, 5.861e+05, 6.698e+05, 8.369e+05, 1.169e+06, 1.836e+06", \
              "6.379e+05, 6.59e+05, 7.007e+05, 7.845e+05, 9.513e+05, 1.284e+06, 1.95e+06");
          }
          rise_transition ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("1.032e+05, 1.322e+05, 1.898e+05, 3.055e+05, 5.357e+05, 9.898e+05, 1.898e+06", \
              "1.032e+05, 1.322e+05, 1.898e+05, 3.056e+05, 5.356e+05, 9.899e+05, 1.899e+06", \
              "1.032e+05, 1.322e+05, 1.898e+05, 3.055e+05, 5.356e+05, 9.901e+05, 1.899e+06", \
              "1.032e+05, 1.322e+05, 1.898e+05, 3.055e+05, 5.357e+05, 9.902e+05, 1.899e+06", \
              "1.032e+05, 1.322e+05, 1.898e+05, 3.055e+05, 5.356e+05, 9.9e+05, 1.898e+06", \
              "1.032e+05, 1.322e+05, 1.898e+05, 3.055e+05, 5.356e+05, 9.9e+05, 1.899e+06", \
              "1.032e+05, 1.322e+05, 1.898e+05, 3.056e+05, 5.357e+05, 9.903e+05, 1.899e+06");
          }
          cell_fall ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("2.816e+05, 2.892e+05, 3.01e+05, 3.187e+05, 3.447e+05, 3.854e+05, 4.561e+05", \
              "2.949e+05, 3.025e+05, 3.143e+05, 3.319e+05, 3.581e+05, 3.987e+05, 4.695e+05", \
              "3.164e+05, 3.24e+05, 3.359e+05, 3.536e+05, 3.795e+05, 4.203e+05, 4.91e+05", \
              "3.506e+05, 3.583e+05, 3.701e+05, 3.878e+05, 4.139e+05, 4.546e+05, 5.253e+05", \
              "4.05e+05, 4.126e+05, 4.245e+05, 4.422e+05, 4.682e+05, 5.088e+05, 5.796e+05", \
              "4.84e+05, 4.916e+05, 5.036e+05, 5.213e+05, 5.471e+05, 5.878e+05, 6.588e+05", \
              "5.973e+05, 6.05e+05, 6.168e+05, 6.348e+05, 6.608e+05, 7.015e+05, 7.723e+05");
          }
          fall_transition ("hamsff_del_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("5.226e+04, 5.488e+04, 5.962e+04, 6.896e+04, 8.793e+04, 1.289e+05, 2.185e+05", \
              "5.225e+04, 5.487e+04, 5.966e+04, 6.903e+04, 8.814e+04, 1.289e+05, 2.185e+05", \
              "5.233e+04, 5.499e+04, 5.969e+04, 6.902e+04, 8.812e+04, 1.288e+05, 2.184e+05", \
              "5.242e+04, 5.495e+04, 5.969e+04, 6.905e+04, 8.818e+04, 1.287e+05, 2.183e+05", \
              "5.252e+04, 5.503e+04, 5.967e+04, 6.906e+04, 8.819e+04, 1.289e+05, 2.184e+05", \
              "5.248e+04, 5.511e+04, 5.977e+04, 6.906e+04, 8.803e+04, 1.289e+05, 2.183e+05", \
              "5.245e+04, 5.504e+04, 5.969e+04, 6.895e+04, 8.807e+04, 1.288e+05, 2.185e+05");
          }
        }
        internal_power () {
          related_pin : "CLK";
          related_pg_pin : "VPWR";
          rise_power ("hamsff_pwr_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("0.0007861, 0.0007851, 0.0007828, 0.0007805, 0.0007768, 0.0007749, 0.0007831", \
              "0.0007861, 0.0007857, 0.0007832, 0.0007803, 0.000776, 0.0007736, 0.0007758", \
              "0.0007868, 0.0007864, 0.0007841, 0.0007809, 0.0007782, 0.0007766, 0.0007747", \
              "0.0007883, 0.0007874, 0.0007854, 0.0007829, 0.0007802, 0.0007786, 0.0007755", \
              "0.0007925, 0.0007913, 0.0007896, 0.000787, 0.0007827, 0.0007812, 0.00077", \
              "0.0007976, 0.0007969, 0.0007938, 0.0007917, 0.0007889, 0.0007863, 0.0007867", \
              "0.0008045, 0.0008028, 0.0008006, 0.0007971, 0.0007937, 0.0007937, 0.0007914");
          }
          fall_power ("hamsff_pwr_7x7") {
            index_1("2.98e+04, 4.85e+04, 7.89e+04, 1.28e+05, 2.09e+05, 3.4e+05, 5.54e+05");
            index_2("0.00132, 0.00265, 0.00529, 0.0106, 0.0212, 0.0423, 0.0846");
            values("0.0009318, 0.0009323, 0.0009327, 0.0009334, 0.0009335, 0.0009325, 0.0009308", \
              "0.0009307, 0.0009315, 0.0009321, 0.0009328, 0.0009323, 0.0009317, 0.0009301", \
              "0.0009297, 0.0009307, 0.0009313, 0.0009317, 0.0009316, 0.0009308, 0.0009286", \
              "0.0009284, 0.000929, 0.0009298, 0.0009304, 0.0009306, 0.0009298, 0.0009273", \
              "0.0009277, 0.0009284, 0.0009289, 0.0009296, 0.0009296, 0.0009286, 0.0009264", \
              "0.0009253, 0.0009267, 0.0009278, 0.0009279, 0.0009275, 0.0009263, 0.0009254", \
              "0.000924, 0.0009243, 0.0009257, 0.0009272, 0.0009264, 0.0009258, 0.0009241");
          }
        }
      }
    }
}
