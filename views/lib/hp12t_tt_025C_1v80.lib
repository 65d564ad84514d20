/* hp12t Liberty, corner tt_025C_1v80, written by bench/char.tcl from ngspice on
   Magic-extracted netlists with parasitics (sky130 models 'tt', 25 C, 1.8 V).
   Delays 50%-50%, transitions 10%-90%; 2N-2N2P: index_1 = PC 10-90% transition,
   setup/hold on an R/4 grid at R = 5 ns, 5 fF; energy per PC cycle as PC internal power;
   2N-2N2P fall_transition = 2 x (90% to 50%), as a reset rail stops near |Vtp|.
   Numbers are printed to 4 significant digits. */
library (hp12t_tt_025C_1v80) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (tt_025C_1v80) { process : 1; temperature : 25; voltage : 1.8; }
    default_operating_conditions : tt_025C_1v80;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 10;
    slew_lower_threshold_pct_fall : 10;
    slew_upper_threshold_pct_rise : 90;
    slew_upper_threshold_pct_fall : 90;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_leakage_power_density : 0;
    lu_table_template (pc_tbl) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("2, 4, 8");
        index_2 ("0.001, 0.005, 0.02");
    }
    lu_table_template (st_tbl) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.2, 0.8");
        index_2 ("0.001, 0.005, 0.02");
    }
    cell (hp12t__adbuf_1) {
        area : 22.5216;
        ff (IQ, IQN) { clocked_on : "PC"; next_state : "A"; }
        pin (PC) {
            direction : input;
            clock : true;
            /* charge drawn during the PC ramp / amplitude, 5 fF loads */
            capacitance : 0.01202;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01064"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004611;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.0004611;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (X) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4113, 0.5295, 0.7984", \
                            "0.5843, 0.7697, 1.181", \
                            "0.8, 1.095, 1.736");
                }
                rise_transition (pc_tbl) {
                    values ("0.8541, 0.8134, 0.8078", \
                            "1.852, 1.771, 1.623", \
                            "3.96, 3.807, 3.507");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2244, 0.399, 0.9413", \
                            "0.2461, 0.4331, 1.097", \
                            "0.2678, 0.4624, 1.187");
                }
                fall_transition (pc_tbl) {
                    values ("2.396, 2.705, 3.651", \
                            "4.439, 4.773, 5.952", \
                            "8.482, 8.831, 10.13");
                }
            }
        }
        pin (X_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4106, 0.5284, 0.797", \
                            "0.5847, 0.7693, 1.18", \
                            "0.8024, 1.096, 1.735");
                }
                rise_transition (pc_tbl) {
                    values ("0.8613, 0.8197, 0.8122", \
                            "1.863, 1.78, 1.629", \
                            "3.974, 3.819, 3.514");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2202, 0.3931, 0.9347", \
                            "0.2426, 0.4282, 1.09", \
                            "0.2649, 0.4587, 1.181");
                }
                fall_transition (pc_tbl) {
                    values ("2.388, 2.694, 3.638", \
                            "4.432, 4.763, 5.938", \
                            "8.477, 8.824, 10.12");
                }
            }
        }
    }
    cell (hp12t__adbuf_lvt_1) {
        area : 22.5216;
        ff (IQ, IQN) { clocked_on : "PC"; next_state : "A"; }
        pin (PC) {
            direction : input;
            clock : true;
            /* charge drawn during the PC ramp / amplitude, 5 fF loads */
            capacitance : 0.01372;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.007985"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004442;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.0004442;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (X) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.2033, 0.3338, 0.6423", \
                            "0.1608, 0.335, 0.7945", \
                            "0.114, 0.2465, 0.8651");
                }
                rise_transition (pc_tbl) {
                    values ("1.133, 1.088, 1.045", \
                            "2.452, 2.36, 2.185", \
                            "5.234, 5.059, 4.707");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.09521, 0.1564, 0.3746", \
                            "0.1004, 0.1658, 0.3959", \
                            "0.1039, 0.1726, 0.4172");
                }
                fall_transition (pc_tbl) {
                    values ("2.118, 2.194, 2.474", \
                            "4.128, 4.212, 4.501", \
                            "8.135, 8.225, 8.539");
                }
            }
        }
        pin (X_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.2044, 0.3343, 0.6418", \
                            "0.1625, 0.3367, 0.7947", \
                            "0.114, 0.2481, 0.8664");
                }
                rise_transition (pc_tbl) {
                    values ("1.135, 1.09, 1.047", \
                            "2.453, 2.36, 2.187", \
                            "5.232, 5.058, 4.707");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.09473, 0.1558, 0.3739", \
                            "0.09994, 0.1653, 0.3953", \
                            "0.1034, 0.1721, 0.4167");
                }
                fall_transition (pc_tbl) {
                    values ("2.117, 2.193, 2.473", \
                            "4.127, 4.211, 4.5", \
                            "8.134, 8.225, 8.539");
                }
            }
        }
    }
    cell (hp12t__adand2_1) {
        area : 33.7824;
        ff (IQ, IQN) { clocked_on : "PC"; next_state : "A & B"; }
        pin (PC) {
            direction : input;
            clock : true;
            /* charge drawn during the PC ramp / amplitude, 5 fF loads */
            capacitance : 0.01238;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01114"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004782;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.0004782;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (B) {
            direction : input;
            capacitance : 0.0004782;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (B_N) {
            direction : input;
            capacitance : 0.0004782;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (X) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4469, 0.56, 0.8351", \
                            "0.6328, 0.8081, 1.218", \
                            "0.8692, 1.146, 1.776");
                }
                rise_transition (pc_tbl) {
                    values ("0.8319, 0.7941, 0.8032", \
                            "1.822, 1.745, 1.597", \
                            "3.915, 3.771, 3.47");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2472, 0.4196, 0.957", \
                            "0.2713, 0.4574, 1.116", \
                            "0.2968, 0.4896, 1.21");
                }
                fall_transition (pc_tbl) {
                    values ("2.435, 2.741, 3.677", \
                            "4.483, 4.815, 5.985", \
                            "8.534, 8.879, 10.17");
                }
            }
        }
        pin (X_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4056, 0.5227, 0.7855", \
                            "0.5793, 0.764, 1.171", \
                            "0.7974, 1.091, 1.727");
                }
                rise_transition (pc_tbl) {
                    values ("0.8659, 0.8253, 0.8177", \
                            "1.868, 1.786, 1.64", \
                            "3.977, 3.824, 3.526");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2204, 0.3913, 0.9299", \
                            "0.2436, 0.4287, 1.087", \
                            "0.2658, 0.4598, 1.181");
                }
                fall_transition (pc_tbl) {
                    values ("2.388, 2.69, 3.628", \
                            "4.434, 4.764, 5.932", \
                            "8.478, 8.826, 10.12");
                }
            }
        }
    }
    cell (hp12t__adand2_lvt_1) {
        area : 33.7824;
        ff (IQ, IQN) { clocked_on : "PC"; next_state : "A & B"; }
        pin (PC) {
            direction : input;
            clock : true;
            /* charge drawn during the PC ramp / amplitude, 5 fF loads */
            capacitance : 0.01409;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.008375"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.000457;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.000457;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (B) {
            direction : input;
            capacitance : 0.000457;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (B_N) {
            direction : input;
            capacitance : 0.000457;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("0"); }
                fall_constraint (scalar) { values ("0"); }
            }
        }
        pin (X) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.2412, 0.3684, 0.6815", \
                            "0.1996, 0.3736, 0.8354", \
                            "0.1312, 0.282, 0.9074");
                }
                rise_transition (pc_tbl) {
                    values ("1.105, 1.065, 1.034", \
                            "2.411, 2.326, 2.156", \
                            "5.173, 5.01, 4.666");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1038, 0.1644, 0.3819", \
                            "0.11, 0.1747, 0.4037", \
                            "0.1142, 0.1826, 0.426");
                }
                fall_transition (pc_tbl) {
                    values ("2.128, 2.203, 2.483", \
                            "4.14, 4.223, 4.51", \
                            "8.149, 8.238, 8.55");
                }
            }
        }
        pin (X_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.1987, 0.3274, 0.6288", \
                            "0.159, 0.3309, 0.7838", \
                            "0.1136, 0.2456, 0.858");
                }
                rise_transition (pc_tbl) {
                    values ("1.143, 1.098, 1.055", \
                            "2.463, 2.371, 2.2", \
                            "5.245, 5.07, 4.722");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.09546, 0.1565, 0.3743", \
                            "0.1005, 0.1659, 0.396", \
                            "0.1038, 0.1726, 0.4173");
                }
                fall_transition (pc_tbl) {
                    values ("2.119, 2.195, 2.473", \
                            "4.128, 4.212, 4.501", \
                            "8.135, 8.226, 8.54");
                }
            }
        }
    }
    cell (hp12t__ador2_1) {
        area : 33.7824;
        ff (IQ, IQN) { clocked_on : "PC"; next_state : "A | B"; }
        pin (PC) {
            direction : input;
            clock : true;
            /* charge drawn during the PC ramp / amplitude, 5 fF loads */
            capacitance : 0.01237;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01112"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004395;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.0004395;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (B) {
            direction : input;
            capacitance : 0.0004395;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (B_N) {
            direction : input;
            capacitance : 0.0004395;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("1.25"); }
                fall_constraint (scalar) { values ("1.25"); }
            }
        }
        pin (X) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4058, 0.5233, 0.7864", \
                            "0.5783, 0.764, 1.171", \
                            "0.7945, 1.09, 1.728");
                }
                rise_transition (pc_tbl) {
                    values ("0.8599, 0.8201, 0.8141", \
                            "1.859, 1.778, 1.635", \
                            "3.965, 3.814, 3.519");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2248, 0.3974, 0.9366", \
                            "0.2472, 0.4339, 1.094", \
                            "0.2688, 0.4636, 1.187");
                }
                fall_transition (pc_tbl) {
                    values ("2.397, 2.702, 3.641", \
                            "4.441, 4.774, 5.946", \
                            "8.484, 8.834, 10.13");
                }
            }
        }
        pin (X_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4447, 0.5577, 0.8327", \
                            "0.6319, 0.8066, 1.216", \
                            "0.8707, 1.146, 1.775");
                }
                rise_transition (pc_tbl) {
                    values ("0.8414, 0.8023, 0.8083", \
                            "1.834, 1.755, 1.604", \
                            "3.931, 3.784, 3.479");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2432, 0.414, 0.9507", \
                            "0.2683, 0.453, 1.109", \
                            "0.2944, 0.4864, 1.205");
                }
                fall_transition (pc_tbl) {
                    values ("2.428, 2.73, 3.665", \
                            "4.478, 4.807, 5.972", \
                            "8.53, 8.873, 10.16");
                }
            }
        }
    }
    cell (hp12t__s2d_1) {
        area : 28.1520;
        ff (IQ, IQN) { clocked_on : "PC"; next_state : "A"; }
        pin (PC) {
            direction : input;
            clock : true;
            /* charge drawn during the PC ramp / amplitude, 5 fF loads */
            capacitance : 0.01195;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01089"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.001896;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-2.5"); }
                fall_constraint (scalar) { values ("-2.5"); }
            }
            timing () {
                related_pin : "PC";
                timing_type : hold_rising;
                rise_constraint (scalar) { values ("7.5"); }
                fall_constraint (scalar) { values ("7.5"); }
            }
        }
        pin (X) {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4125, 0.5374, 0.8086", \
                            "0.5823, 0.7761, 1.193", \
                            "0.7981, 1.097, 1.747");
                }
                rise_transition (pc_tbl) {
                    values ("0.868, 0.8031, 0.7917", \
                            "1.896, 1.771, 1.599", \
                            "4.043, 3.844, 3.483");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1769, 0.197, 0.2512", \
                            "0.2057, 0.2335, 0.2982", \
                            "0.2306, 0.2639, 0.3558");
                }
                fall_transition (pc_tbl) {
                    values ("2.299, 2.3, 2.269", \
                            "4.356, 4.372, 4.353", \
                            "8.406, 8.432, 8.466");
                }
            }
        }
        pin (X_N) {
            direction : output;
            function : "IQN";
            timing () {
                related_pin : "PC";
                timing_type : rising_edge;
                cell_rise (pc_tbl) {
                    values ("0.4087, 0.5273, 0.796", \
                            "0.5744, 0.7659, 1.179", \
                            "0.7792, 1.083, 1.732");
                }
                rise_transition (pc_tbl) {
                    values ("0.8772, 0.8297, 0.8184", \
                            "1.923, 1.805, 1.639", \
                            "4.144, 3.902, 3.537");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2357, 0.4142, 0.9602", \
                            "0.2539, 0.4441, 1.114", \
                            "0.2739, 0.4698, 1.2");
                }
                fall_transition (pc_tbl) {
                    values ("2.418, 2.735, 3.688", \
                            "4.454, 4.794, 5.986", \
                            "8.494, 8.845, 10.15");
                }
            }
        }
    }
    cell (hp12t__inv_1) {
        area : 5.6304;
        cell_leakage_power : 0.1951;
        pin (A) {
            direction : input;
            capacitance : 0.002246;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.03017, 0.05165, 0.129", \
                            "0.05232, 0.08626, 0.1712", \
                            "0.0789, 0.1525, 0.3097");
                }
                fall_transition (st_tbl) {
                    values ("0.03339, 0.06854, 0.2079", \
                            "0.08483, 0.1062, 0.2267", \
                            "0.1737, 0.2356, 0.3736");
                }
                cell_rise (st_tbl) {
                    values ("0.03422, 0.06048, 0.1572", \
                            "0.06425, 0.1033, 0.2017", \
                            "0.09868, 0.1861, 0.3654");
                }
                rise_transition (st_tbl) {
                    values ("0.04616, 0.09446, 0.3055", \
                            "0.09821, 0.1346, 0.3209", \
                            "0.2287, 0.2797, 0.4625");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.0009412"); }
                rise_power (scalar) { values ("0.0064"); }
            }
        }
    }
    cell (hp12t__inv_2) {
        area : 11.2608;
        cell_leakage_power : 0.3724;
        pin (A) {
            direction : input;
            capacitance : 0.004962;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.02811, 0.04012, 0.07935", \
                            "0.04643, 0.06961, 0.121", \
                            "0.07296, 0.1081, 0.2167");
                }
                fall_transition (st_tbl) {
                    values ("0.03045, 0.04765, 0.1127", \
                            "0.08284, 0.094, 0.135", \
                            "0.172, 0.218, 0.2835");
                }
                cell_rise (st_tbl) {
                    values ("0.03272, 0.04577, 0.09482", \
                            "0.06036, 0.08142, 0.1393", \
                            "0.08979, 0.145, 0.2635");
                }
                rise_transition (st_tbl) {
                    values ("0.0416, 0.06568, 0.1657", \
                            "0.09185, 0.1118, 0.1916", \
                            "0.2196, 0.2523, 0.3589");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.001816"); }
                rise_power (scalar) { values ("0.01421"); }
            }
        }
    }
    cell (hp12t__inv_4) {
        area : 22.5216;
        cell_leakage_power : 0.7562;
        pin (A) {
            direction : input;
            capacitance : 0.01041;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.02692, 0.03421, 0.05419", \
                            "0.04303, 0.06016, 0.08941", \
                            "0.06904, 0.08691, 0.1565");
                }
                fall_transition (st_tbl) {
                    values ("0.02808, 0.03733, 0.0685", \
                            "0.08141, 0.08586, 0.1062", \
                            "0.1712, 0.1882, 0.2376");
                }
                cell_rise (st_tbl) {
                    values ("0.03189, 0.03832, 0.0632", \
                            "0.05773, 0.07044, 0.1062", \
                            "0.08521, 0.1127, 0.1907");
                }
                rise_transition (st_tbl) {
                    values ("0.03826, 0.04877, 0.09644", \
                            "0.08966, 0.103, 0.136", \
                            "0.2126, 0.2349, 0.279");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.003223"); }
                rise_power (scalar) { values ("0.03017"); }
            }
        }
    }
    cell (hp12t__buf_1) {
        area : 11.2608;
        cell_leakage_power : 0.3998;
        pin (A) {
            direction : input;
            capacitance : 0.002273;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.06807, 0.09467, 0.1914", \
                            "0.1018, 0.1298, 0.2267", \
                            "0.1334, 0.1851, 0.2838");
                }
                rise_transition (st_tbl) {
                    values ("0.04037, 0.0967, 0.3064", \
                            "0.06829, 0.1128, 0.3098", \
                            "0.1448, 0.1834, 0.3286");
                }
                cell_fall (st_tbl) {
                    values ("0.07538, 0.09849, 0.1764", \
                            "0.1087, 0.1358, 0.2147", \
                            "0.1874, 0.2112, 0.305");
                }
                fall_transition (st_tbl) {
                    values ("0.03955, 0.07067, 0.2113", \
                            "0.06291, 0.08703, 0.2145", \
                            "0.1202, 0.1447, 0.2571");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.004759"); }
                fall_power (scalar) { values ("0.01278"); }
            }
        }
    }
    cell (hp12t__buf_2) {
        area : 16.8912;
        cell_leakage_power : 0.6189;
        pin (A) {
            direction : input;
            capacitance : 0.002274;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.08295, 0.09907, 0.1485", \
                            "0.1177, 0.1348, 0.1845", \
                            "0.1956, 0.214, 0.2764");
                }
                rise_transition (st_tbl) {
                    values ("0.04769, 0.06858, 0.1719", \
                            "0.0719, 0.08227, 0.1774", \
                            "0.1317, 0.133, 0.2147");
                }
                cell_fall (st_tbl) {
                    values ("0.09328, 0.1078, 0.1522", \
                            "0.1353, 0.1507, 0.1953", \
                            "0.215, 0.2514, 0.3012");
                }
                fall_transition (st_tbl) {
                    values ("0.04307, 0.06109, 0.1259", \
                            "0.04863, 0.06663, 0.1288", \
                            "0.1358, 0.1467, 0.1894");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.01221"); }
                fall_power (scalar) { values ("0.02065"); }
            }
        }
    }
    cell (hp12t__buf_4) {
        area : 28.1520;
        cell_leakage_power : -0.9947;
        pin (A) {
            direction : input;
            capacitance : 0.002272;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.1117, 0.1228, 0.1525", \
                            "0.1533, 0.1644, 0.1943", \
                            "0.2591, 0.2702, 0.3108");
                }
                rise_transition (st_tbl) {
                    values ("0.0597, 0.06947, 0.1164", \
                            "0.05692, 0.07316, 0.1183", \
                            "0.1381, 0.1525, 0.1744");
                }
                cell_fall (st_tbl) {
                    values ("0.1294, 0.1405, 0.1706", \
                            "0.1744, 0.1852, 0.2154", \
                            "0.303, 0.3217, 0.3553");
                }
                fall_transition (st_tbl) {
                    values ("0.05881, 0.06796, 0.1004", \
                            "0.06115, 0.0678, 0.1054", \
                            "0.1258, 0.1325, 0.1596");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.02787"); }
                fall_power (scalar) { values ("0.03547"); }
            }
        }
    }
    cell (hp12t__d2s_1) {
        area : 28.1520;
        cell_leakage_power : 0.3826;
        pin (A) {
            direction : input;
            capacitance : 0.001512;
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.001512;
        }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.06644, 0.09673, 0.1972", \
                            "0.1068, 0.1371, 0.2375", \
                            "0.2033, 0.2485, 0.3485");
                }
                rise_transition (st_tbl) {
                    values ("0.04301, 0.1028, 0.3117", \
                            "0.07263, 0.1178, 0.3144", \
                            "0.1167, 0.1617, 0.3358");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.2088, 0.246, 0.3388", \
                            "0.2424, 0.2801, 0.3732", \
                            "0.3481, 0.3809, 0.4781");
                }
                fall_transition (st_tbl) {
                    values ("0.06299, 0.1005, 0.2356", \
                            "0.07334, 0.1063, 0.2401", \
                            "0.1216, 0.1305, 0.2582");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.03502"); }
                fall_power (scalar) { values ("0.03934"); }
            }
        }
    }
    cell (hp12t__conb_1) {
        area : 11.2608;
        pin (HI) { direction : output; function : "1"; }
        pin (LO) { direction : output; function : "0"; }
    }
    cell (hp12t__tap_1) {
        area : 3.7536;
        dont_use : true;
        is_physical_only : true;
    }
    cell (hp12t__fill_1) {
        area : 1.8768;
        dont_use : true;
    }
    cell (hp12t__fill_2) {
        area : 3.7536;
        dont_use : true;
    }
    cell (hp12t__fill_4) {
        area : 7.5072;
        dont_use : true;
    }
    cell (hp12t__decap_6) {
        area : 11.2608;
        dont_use : true;
    }
}
