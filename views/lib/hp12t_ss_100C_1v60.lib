/* hp12t Liberty, corner ss_100C_1v60, written by bench/char.tcl from ngspice on
   Magic-extracted netlists with parasitics (sky130 models 'ss', 100 C, 1.6 V).
   Delays 50%-50%, transitions 10%-90%; 2N-2N2P: index_1 = PC 10-90% transition,
   setup/hold on an R/4 grid at R = 5 ns, 5 fF; energy per PC cycle as PC internal power;
   2N-2N2P fall_transition = 2 x (90% to 50%), as a reset rail stops near |Vtp|.
   Numbers are printed to 4 significant digits. */
library (hp12t_ss_100C_1v60) {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : 100;
    nom_voltage : 1.6;
    operating_conditions (ss_100C_1v60) { process : 1; temperature : 100; voltage : 1.6; }
    default_operating_conditions : ss_100C_1v60;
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
            capacitance : 0.01248;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.009479"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004617;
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
            capacitance : 0.0004617;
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
                    values ("0.4993, 0.6317, 0.9372", \
                            "0.7128, 0.9233, 1.391", \
                            "0.9776, 1.32, 2.056");
                }
                rise_transition (pc_tbl) {
                    values ("0.7917, 0.7542, 0.8241", \
                            "1.76, 1.671, 1.542", \
                            "3.843, 3.665, 3.321");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.246, 0.4558, 1.173", \
                            "0.2744, 0.4903, 1.321", \
                            "0.3036, 0.5276, 1.386");
                }
                fall_transition (pc_tbl) {
                    values ("2.421, 2.789, 4.049", \
                            "4.477, 4.856, 6.325", \
                            "8.535, 8.93, 10.45");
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
                    values ("0.4977, 0.63, 0.9353", \
                            "0.7124, 0.9223, 1.39", \
                            "0.9795, 1.32, 2.055");
                }
                rise_transition (pc_tbl) {
                    values ("0.7997, 0.761, 0.8285", \
                            "1.772, 1.68, 1.548", \
                            "3.857, 3.676, 3.33");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.243, 0.4514, 1.167", \
                            "0.2719, 0.4866, 1.315", \
                            "0.3012, 0.5247, 1.381");
                }
                fall_transition (pc_tbl) {
                    values ("2.415, 2.78, 4.038", \
                            "4.473, 4.849, 6.313", \
                            "8.531, 8.924, 10.44");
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
            capacitance : 0.01439;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.0083"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004435;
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
            capacitance : 0.0004435;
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
                    values ("0.3383, 0.4935, 0.8506", \
                            "0.338, 0.5706, 1.119", \
                            "0.2451, 0.5425, 1.361");
                }
                rise_transition (pc_tbl) {
                    values ("1.028, 0.9902, 1.053", \
                            "2.27, 2.176, 2.032", \
                            "4.927, 4.739, 4.379");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.141, 0.2342, 0.5761", \
                            "0.1529, 0.2537, 0.6074", \
                            "0.1621, 0.27, 0.6479");
                }
                fall_transition (pc_tbl) {
                    values ("2.175, 2.297, 2.774", \
                            "4.198, 4.332, 4.799", \
                            "8.216, 8.363, 8.866");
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
                    values ("0.3394, 0.4937, 0.8497", \
                            "0.3411, 0.5723, 1.119", \
                            "0.2481, 0.5459, 1.362");
                }
                rise_transition (pc_tbl) {
                    values ("1.03, 0.9922, 1.056", \
                            "2.27, 2.176, 2.034", \
                            "4.924, 4.738, 4.379");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1404, 0.2335, 0.5751", \
                            "0.1523, 0.253, 0.6066", \
                            "0.1615, 0.2693, 0.6471");
                }
                fall_transition (pc_tbl) {
                    values ("2.174, 2.296, 2.773", \
                            "4.197, 4.331, 4.799", \
                            "8.215, 8.362, 8.865");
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
            capacitance : 0.01288;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.009978"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004666;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004666;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004666;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004666;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
                    values ("0.5505, 0.6796, 0.9974", \
                            "0.7788, 0.979, 1.455", \
                            "1.071, 1.392, 2.121");
                }
                rise_transition (pc_tbl) {
                    values ("0.7595, 0.731, 0.8447", \
                            "1.715, 1.632, 1.515", \
                            "3.777, 3.611, 3.27");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2715, 0.4806, 1.193", \
                            "0.3028, 0.5168, 1.345", \
                            "0.3357, 0.5567, 1.412");
                }
                fall_transition (pc_tbl) {
                    values ("2.464, 2.831, 4.084", \
                            "4.526, 4.901, 6.365", \
                            "8.591, 8.98, 10.49");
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
                    values ("0.4878, 0.6188, 0.913", \
                            "0.7028, 0.9119, 1.37", \
                            "0.9691, 1.311, 2.039");
                }
                rise_transition (pc_tbl) {
                    values ("0.81, 0.7709, 0.8292", \
                            "1.783, 1.691, 1.563", \
                            "3.867, 3.687, 3.35");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2434, 0.4481, 1.156", \
                            "0.2737, 0.4871, 1.308", \
                            "0.3033, 0.5267, 1.379");
                }
                fall_transition (pc_tbl) {
                    values ("2.416, 2.774, 4.017", \
                            "4.476, 4.85, 6.298", \
                            "8.535, 8.928, 10.44");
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
            capacitance : 0.01481;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.008766"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004429;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004429;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004429;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004429;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
                    values ("0.3992, 0.5495, 0.9143", \
                            "0.4087, 0.6342, 1.19", \
                            "0.3117, 0.6139, 1.433");
                }
                rise_transition (pc_tbl) {
                    values ("0.9893, 0.9614, 1.074", \
                            "2.212, 2.128, 1.998", \
                            "4.844, 4.673, 4.32");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1542, 0.2466, 0.5879", \
                            "0.1675, 0.2672, 0.6193", \
                            "0.1783, 0.2851, 0.661");
                }
                fall_transition (pc_tbl) {
                    values ("2.191, 2.312, 2.79", \
                            "4.216, 4.348, 4.814", \
                            "8.237, 8.383, 8.882");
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
                    values ("0.3275, 0.4796, 0.8256", \
                            "0.3305, 0.5605, 1.096", \
                            "0.2433, 0.5374, 1.344");
                }
                rise_transition (pc_tbl) {
                    values ("1.045, 1.005, 1.057", \
                            "2.288, 2.194, 2.052", \
                            "4.945, 4.757, 4.403");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1419, 0.2346, 0.5748", \
                            "0.154, 0.2546, 0.6075", \
                            "0.163, 0.2709, 0.6486");
                }
                fall_transition (pc_tbl) {
                    values ("2.177, 2.298, 2.772", \
                            "4.2, 4.334, 4.8", \
                            "8.218, 8.365, 8.867");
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
            capacitance : 0.01287;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.009958"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004528;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004528;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004528;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
            capacitance : 0.0004528;
            timing () {
                related_pin : "PC";
                timing_type : setup_rising;
                rise_constraint (scalar) { values ("-1.25"); }
                fall_constraint (scalar) { values ("-1.25"); }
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
                    values ("0.4886, 0.6197, 0.9141", \
                            "0.7025, 0.9123, 1.371", \
                            "0.9665, 1.31, 2.039");
                }
                rise_transition (pc_tbl) {
                    values ("0.8028, 0.7652, 0.8251", \
                            "1.773, 1.683, 1.558", \
                            "3.854, 3.677, 3.343");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2467, 0.4529, 1.163", \
                            "0.2767, 0.4912, 1.314", \
                            "0.306, 0.5299, 1.385");
                }
                fall_transition (pc_tbl) {
                    values ("2.422, 2.783, 4.029", \
                            "4.482, 4.858, 6.311", \
                            "8.54, 8.934, 10.45");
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
                    values ("0.5468, 0.676, 0.9937", \
                            "0.7767, 0.9765, 1.452", \
                            "1.071, 1.391, 2.119");
                }
                rise_transition (pc_tbl) {
                    values ("0.7705, 0.7396, 0.8492", \
                            "1.73, 1.642, 1.523", \
                            "3.793, 3.624, 3.28");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2691, 0.4768, 1.187", \
                            "0.3007, 0.5139, 1.339", \
                            "0.3339, 0.5543, 1.408");
                }
                fall_transition (pc_tbl) {
                    values ("2.459, 2.823, 4.073", \
                            "4.522, 4.895, 6.354", \
                            "8.588, 8.975, 10.48");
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
            capacitance : 0.01245;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.009824"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.001992;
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
                    values ("0.5024, 0.6428, 0.9499", \
                            "0.7122, 0.9344, 1.406", \
                            "0.9691, 1.328, 2.073");
                }
                rise_transition (pc_tbl) {
                    values ("0.8, 0.7394, 0.8092", \
                            "1.795, 1.66, 1.514", \
                            "3.939, 3.677, 3.287");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2069, 0.2358, 0.3111", \
                            "0.1876, 0.2255, 0.3108", \
                            "0.09487, 0.1411, 0.2459");
                }
                fall_transition (pc_tbl) {
                    values ("2.34, 2.346, 2.324", \
                            "4.301, 4.324, 4.302", \
                            "8.115, 8.154, 8.165");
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
                    values ("0.4893, 0.6235, 0.931", \
                            "0.7007, 0.9142, 1.384", \
                            "0.9492, 1.306, 2.048");
                }
                rise_transition (pc_tbl) {
                    values ("0.8326, 0.785, 0.8402", \
                            "1.83, 1.719, 1.569", \
                            "4.01, 3.757, 3.366");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2804, 0.5033, 1.232", \
                            "0.2983, 0.5244, 1.377", \
                            "0.3202, 0.5491, 1.43");
                }
                fall_transition (pc_tbl) {
                    values ("2.489, 2.883, 4.167", \
                            "4.524, 4.923, 6.437", \
                            "8.568, 8.972, 10.53");
                }
            }
        }
    }
    cell (hp12t__inv_1) {
        area : 5.6304;
        cell_leakage_power : 1.081;
        pin (A) {
            direction : input;
            capacitance : 0.002218;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.0441, 0.07974, 0.2084", \
                            "0.08086, 0.1276, 0.257", \
                            "0.1703, 0.2623, 0.4528");
                }
                fall_transition (st_tbl) {
                    values ("0.04542, 0.1059, 0.3505", \
                            "0.08448, 0.1311, 0.3555", \
                            "0.1899, 0.2852, 0.4659");
                }
                cell_rise (st_tbl) {
                    values ("0.04167, 0.07611, 0.2019", \
                            "0.07517, 0.1218, 0.248", \
                            "0.1146, 0.2221, 0.4299");
                }
                rise_transition (st_tbl) {
                    values ("0.05477, 0.1216, 0.3973", \
                            "0.1053, 0.1478, 0.4023", \
                            "0.2491, 0.3297, 0.5331");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.000702"); }
                rise_power (scalar) { values ("0.004896"); }
            }
        }
    }
    cell (hp12t__inv_2) {
        area : 11.2608;
        cell_leakage_power : 2.184;
        pin (A) {
            direction : input;
            capacitance : 0.0049;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.04204, 0.06048, 0.1257", \
                            "0.07734, 0.1057, 0.1738", \
                            "0.1611, 0.2102, 0.3435");
                }
                fall_transition (st_tbl) {
                    values ("0.04152, 0.06983, 0.1901", \
                            "0.08226, 0.09612, 0.2055", \
                            "0.1855, 0.248, 0.3347");
                }
                cell_rise (st_tbl) {
                    values ("0.03963, 0.05754, 0.1206", \
                            "0.07166, 0.09929, 0.167", \
                            "0.103, 0.1708, 0.3124");
                }
                rise_transition (st_tbl) {
                    values ("0.04798, 0.08099, 0.2159", \
                            "0.1024, 0.1206, 0.2345", \
                            "0.2405, 0.2943, 0.4067");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.001574"); }
                rise_power (scalar) { values ("0.01095"); }
            }
        }
    }
    cell (hp12t__inv_4) {
        area : 22.5216;
        cell_leakage_power : 4.419;
        pin (A) {
            direction : input;
            capacitance : 0.01022;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.04082, 0.05033, 0.08388", \
                            "0.07559, 0.08992, 0.1314", \
                            "0.1546, 0.1827, 0.2676");
                }
                fall_transition (st_tbl) {
                    values ("0.0393, 0.05266, 0.1094", \
                            "0.08115, 0.0819, 0.132", \
                            "0.1832, 0.2166, 0.2863");
                }
                cell_rise (st_tbl) {
                    values ("0.03841, 0.04728, 0.08014", \
                            "0.06958, 0.08315, 0.1258", \
                            "0.09681, 0.1341, 0.229");
                }
                rise_transition (st_tbl) {
                    values ("0.04578, 0.06191, 0.1253", \
                            "0.1006, 0.1081, 0.1526", \
                            "0.234, 0.2544, 0.3355");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.003496"); }
                rise_power (scalar) { values ("0.02294"); }
            }
        }
    }
    cell (hp12t__buf_1) {
        area : 11.2608;
        cell_leakage_power : 2.388;
        pin (A) {
            direction : input;
            capacitance : 0.002242;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.101, 0.1362, 0.2624", \
                            "0.1457, 0.1827, 0.3081", \
                            "0.2615, 0.3094, 0.437");
                }
                rise_transition (st_tbl) {
                    values ("0.06182, 0.1279, 0.3997", \
                            "0.07072, 0.1333, 0.4014", \
                            "0.1622, 0.2055, 0.4269");
                }
                cell_fall (st_tbl) {
                    values ("0.1053, 0.1435, 0.2732", \
                            "0.1481, 0.1873, 0.317", \
                            "0.2314, 0.2912, 0.4232");
                }
                fall_transition (st_tbl) {
                    values ("0.05732, 0.1151, 0.3549", \
                            "0.06638, 0.1202, 0.3581", \
                            "0.1482, 0.1946, 0.3719");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.004379"); }
                fall_power (scalar) { values ("0.01019"); }
            }
        }
    }
    cell (hp12t__buf_2) {
        area : 16.8912;
        cell_leakage_power : 3.853;
        pin (A) {
            direction : input;
            capacitance : 0.002246;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.125, 0.1465, 0.2131", \
                            "0.1747, 0.1945, 0.2619", \
                            "0.3131, 0.346, 0.4208");
                }
                rise_transition (st_tbl) {
                    values ("0.06589, 0.09854, 0.2276", \
                            "0.07445, 0.1013, 0.2298", \
                            "0.1401, 0.1623, 0.2708");
                }
                cell_fall (st_tbl) {
                    values ("0.1315, 0.1556, 0.2263", \
                            "0.1787, 0.2027, 0.273", \
                            "0.2987, 0.3242, 0.4083");
                }
                fall_transition (st_tbl) {
                    values ("0.06179, 0.09215, 0.206", \
                            "0.07235, 0.09678, 0.211", \
                            "0.1442, 0.1648, 0.2473");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.01029"); }
                fall_power (scalar) { values ("0.0161"); }
            }
        }
    }
    cell (hp12t__buf_4) {
        area : 28.1520;
        cell_leakage_power : 4.814;
        pin (A) {
            direction : input;
            capacitance : 0.002248;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.1731, 0.1879, 0.2308", \
                            "0.2222, 0.2365, 0.28", \
                            "0.3918, 0.4082, 0.4617");
                }
                rise_transition (st_tbl) {
                    values ("0.08451, 0.09981, 0.1622", \
                            "0.09963, 0.1074, 0.1693", \
                            "0.1678, 0.1683, 0.199");
                }
                cell_fall (st_tbl) {
                    values ("0.1858, 0.202, 0.2481", \
                            "0.2318, 0.2493, 0.2949", \
                            "0.3933, 0.4061, 0.4621");
                }
                fall_transition (st_tbl) {
                    values ("0.07838, 0.09609, 0.1539", \
                            "0.09362, 0.0984, 0.1637", \
                            "0.1487, 0.1548, 0.189");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.02162"); }
                fall_power (scalar) { values ("0.0283"); }
            }
        }
    }
    cell (hp12t__d2s_1) {
        area : 28.1520;
        cell_leakage_power : 1.375;
        pin (A) {
            direction : input;
            capacitance : 0.001458;
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.001458;
        }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.09431, 0.1362, 0.27", \
                            "0.1443, 0.1864, 0.3204", \
                            "0.2977, 0.3522, 0.488");
                }
                rise_transition (st_tbl) {
                    values ("0.06523, 0.1388, 0.4103", \
                            "0.07782, 0.1459, 0.4124", \
                            "0.1747, 0.1929, 0.437");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.3277, 0.3844, 0.5324", \
                            "0.3691, 0.4255, 0.5737", \
                            "0.5163, 0.5741, 0.7222");
                }
                fall_transition (st_tbl) {
                    values ("0.09061, 0.1569, 0.3855", \
                            "0.1092, 0.1641, 0.3887", \
                            "0.1076, 0.1786, 0.4004");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.03032"); }
                fall_power (scalar) { values ("0.03168"); }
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
