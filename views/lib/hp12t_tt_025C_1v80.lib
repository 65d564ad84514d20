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
            capacitance : 0.0004522;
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
            capacitance : 0.0004522;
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
                    values ("0.4112, 0.5294, 0.7983", \
                            "0.5842, 0.7696, 1.181", \
                            "0.7998, 1.095, 1.736");
                }
                rise_transition (pc_tbl) {
                    values ("0.8541, 0.8135, 0.8078", \
                            "1.853, 1.771, 1.623", \
                            "3.96, 3.807, 3.507");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2244, 0.399, 0.9415", \
                            "0.246, 0.4331, 1.097", \
                            "0.2676, 0.4623, 1.187");
                }
                fall_transition (pc_tbl) {
                    values ("2.396, 2.705, 3.651", \
                            "4.439, 4.773, 5.953", \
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
                    values ("0.4105, 0.5283, 0.797", \
                            "0.5845, 0.7692, 1.18", \
                            "0.8021, 1.096, 1.735");
                }
                rise_transition (pc_tbl) {
                    values ("0.8613, 0.8198, 0.8122", \
                            "1.863, 1.78, 1.629", \
                            "3.974, 3.819, 3.515");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2201, 0.3931, 0.9348", \
                            "0.2425, 0.4282, 1.09", \
                            "0.2648, 0.4586, 1.181");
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
                rise_power (scalar) { values ("0.007983"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004362;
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
            capacitance : 0.0004362;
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
                    values ("0.2032, 0.3337, 0.6422", \
                            "0.1606, 0.3349, 0.7944", \
                            "0.114, 0.2464, 0.865");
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
                    values ("0.09517, 0.1563, 0.3746", \
                            "0.1004, 0.1657, 0.3958", \
                            "0.1038, 0.1726, 0.4172");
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
                    values ("0.2043, 0.3342, 0.6417", \
                            "0.1624, 0.3366, 0.7946", \
                            "0.1139, 0.2479, 0.8663");
                }
                rise_transition (pc_tbl) {
                    values ("1.135, 1.09, 1.047", \
                            "2.453, 2.361, 2.187", \
                            "5.232, 5.058, 4.707");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.09469, 0.1558, 0.3739", \
                            "0.09989, 0.1652, 0.3952", \
                            "0.1033, 0.1721, 0.4166");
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
            capacitance : 0.01237;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01113"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004701;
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
            capacitance : 0.0004701;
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
            capacitance : 0.0004701;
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
            capacitance : 0.0004701;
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
                    values ("0.4465, 0.5597, 0.8349", \
                            "0.6321, 0.8076, 1.218", \
                            "0.868, 1.145, 1.776");
                }
                rise_transition (pc_tbl) {
                    values ("0.832, 0.7942, 0.8031", \
                            "1.822, 1.745, 1.597", \
                            "3.916, 3.772, 3.47");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2467, 0.4192, 0.9568", \
                            "0.2708, 0.4569, 1.116", \
                            "0.2962, 0.489, 1.21");
                }
                fall_transition (pc_tbl) {
                    values ("2.435, 2.74, 3.677", \
                            "4.482, 4.815, 5.984", \
                            "8.533, 8.878, 10.17");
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
                    values ("0.4055, 0.5227, 0.7855", \
                            "0.5791, 0.7639, 1.17", \
                            "0.7971, 1.091, 1.727");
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
                    values ("0.2204, 0.3915, 0.9304", \
                            "0.2435, 0.4287, 1.087", \
                            "0.2657, 0.4597, 1.181");
                }
                fall_transition (pc_tbl) {
                    values ("2.388, 2.691, 3.629", \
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
            capacitance : 0.01408;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.008368"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004499;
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
            capacitance : 0.0004499;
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
            capacitance : 0.0004499;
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
            capacitance : 0.0004499;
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
                    values ("0.2407, 0.368, 0.6813", \
                            "0.199, 0.3731, 0.8351", \
                            "0.1308, 0.2814, 0.9069");
                }
                rise_transition (pc_tbl) {
                    values ("1.105, 1.065, 1.034", \
                            "2.411, 2.326, 2.156", \
                            "5.173, 5.011, 4.667");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1037, 0.1642, 0.3817", \
                            "0.1098, 0.1745, 0.4036", \
                            "0.114, 0.1824, 0.4258");
                }
                fall_transition (pc_tbl) {
                    values ("2.128, 2.203, 2.483", \
                            "4.14, 4.223, 4.51", \
                            "8.148, 8.238, 8.55");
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
                    values ("0.1986, 0.3273, 0.6288", \
                            "0.1589, 0.3308, 0.7837", \
                            "0.1135, 0.2455, 0.8579");
                }
                rise_transition (pc_tbl) {
                    values ("1.143, 1.098, 1.054", \
                            "2.463, 2.371, 2.2", \
                            "5.245, 5.07, 4.722");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.09543, 0.1565, 0.3743", \
                            "0.1005, 0.1659, 0.3959", \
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
            capacitance : 0.01239;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01124"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004331;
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
            capacitance : 0.0004331;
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
            capacitance : 0.0004331;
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
            capacitance : 0.0004331;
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
                    values ("0.4054, 0.5228, 0.7859", \
                            "0.5781, 0.7636, 1.171", \
                            "0.7947, 1.09, 1.727");
                }
                rise_transition (pc_tbl) {
                    values ("0.8619, 0.822, 0.8153", \
                            "1.862, 1.781, 1.637", \
                            "3.969, 3.817, 3.522");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2232, 0.3958, 0.9361", \
                            "0.2455, 0.4319, 1.092", \
                            "0.2671, 0.4618, 1.185");
                }
                fall_transition (pc_tbl) {
                    values ("2.394, 2.699, 3.64", \
                            "4.438, 4.771, 5.943", \
                            "8.481, 8.83, 10.13");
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
                    values ("0.4473, 0.5603, 0.8352", \
                            "0.6332, 0.8083, 1.219", \
                            "0.8695, 1.146, 1.776");
                }
                rise_transition (pc_tbl) {
                    values ("0.8304, 0.793, 0.8026", \
                            "1.82, 1.743, 1.596", \
                            "3.912, 3.769, 3.468");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2488, 0.422, 0.9604", \
                            "0.2723, 0.459, 1.119", \
                            "0.2976, 0.4906, 1.212");
                }
                fall_transition (pc_tbl) {
                    values ("2.439, 2.745, 3.684", \
                            "4.485, 4.819, 5.991", \
                            "8.536, 8.881, 10.17");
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
            capacitance : 0.01187;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01068"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.001913;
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
                    values ("0.409, 0.5337, 0.8054", \
                            "0.5788, 0.7724, 1.189", \
                            "0.7953, 1.094, 1.744");
                }
                rise_transition (pc_tbl) {
                    values ("0.8802, 0.8127, 0.7978", \
                            "1.913, 1.785, 1.608", \
                            "4.068, 3.863, 3.497");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1809, 0.2003, 0.2548", \
                            "0.211, 0.2366, 0.3024", \
                            "0.2398, 0.267, 0.3593");
                }
                fall_transition (pc_tbl) {
                    values ("2.308, 2.307, 2.277", \
                            "4.368, 4.379, 4.362", \
                            "8.425, 8.439, 8.473");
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
                    values ("0.4071, 0.5257, 0.7954", \
                            "0.5743, 0.7647, 1.178", \
                            "0.78, 1.083, 1.731");
                }
                rise_transition (pc_tbl) {
                    values ("0.8779, 0.832, 0.819", \
                            "1.911, 1.804, 1.641", \
                            "4.109, 3.888, 3.536");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2467, 0.4284, 0.9762", \
                            "0.2622, 0.4554, 1.13", \
                            "0.281, 0.4784, 1.214");
                }
                fall_transition (pc_tbl) {
                    values ("2.439, 2.763, 3.719", \
                            "4.47, 4.816, 6.017", \
                            "8.507, 8.861, 10.18");
                }
            }
        }
    }
    cell (hp12t__inv_1) {
        area : 5.6304;
        cell_leakage_power : 0.1853;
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
                    values ("0.03017, 0.05169, 0.129", \
                            "0.05232, 0.08626, 0.1713", \
                            "0.0789, 0.1526, 0.3075");
                }
                fall_transition (st_tbl) {
                    values ("0.03338, 0.06896, 0.2075", \
                            "0.08483, 0.1062, 0.2264", \
                            "0.1737, 0.2351, 0.3768");
                }
                cell_rise (st_tbl) {
                    values ("0.03445, 0.0606, 0.1571", \
                            "0.06425, 0.1033, 0.2015", \
                            "0.09969, 0.1867, 0.3653");
                }
                rise_transition (st_tbl) {
                    values ("0.04719, 0.09517, 0.3054", \
                            "0.09821, 0.1355, 0.3194", \
                            "0.2262, 0.2855, 0.4689");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.0009348"); }
                rise_power (scalar) { values ("0.006382"); }
            }
        }
    }
    cell (hp12t__buf_1) {
        area : 11.2608;
        cell_leakage_power : 0.2963;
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
                    values ("0.0679, 0.09454, 0.1915", \
                            "0.1018, 0.1298, 0.2272", \
                            "0.1334, 0.1879, 0.2889");
                }
                rise_transition (st_tbl) {
                    values ("0.04105, 0.09696, 0.3066", \
                            "0.06829, 0.1145, 0.3102", \
                            "0.1524, 0.1936, 0.3311");
                }
                cell_fall (st_tbl) {
                    values ("0.07566, 0.09862, 0.1765", \
                            "0.1087, 0.1358, 0.215", \
                            "0.1857, 0.2096, 0.3041");
                }
                fall_transition (st_tbl) {
                    values ("0.03749, 0.07189, 0.211", \
                            "0.06291, 0.0903, 0.2168", \
                            "0.1504, 0.1474, 0.2592");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.004587"); }
                fall_power (scalar) { values ("0.01277"); }
            }
        }
    }
    cell (hp12t__d2s_1) {
        area : 28.1520;
        cell_leakage_power : -0.008545;
        pin (A) {
            direction : input;
            capacitance : 0.001506;
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.001506;
        }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.06647, 0.09654, 0.1969", \
                            "0.1067, 0.1369, 0.2375", \
                            "0.2077, 0.2492, 0.3527");
                }
                rise_transition (st_tbl) {
                    values ("0.04367, 0.1033, 0.3116", \
                            "0.07258, 0.1151, 0.3143", \
                            "0.1315, 0.1716, 0.3467");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.208, 0.2453, 0.3378", \
                            "0.2415, 0.2783, 0.372", \
                            "0.3494, 0.3796, 0.4778");
                }
                fall_transition (st_tbl) {
                    values ("0.06328, 0.09861, 0.2356", \
                            "0.08077, 0.1167, 0.2381", \
                            "0.1302, 0.1462, 0.2529");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.03526"); }
                fall_power (scalar) { values ("0.03827"); }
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
