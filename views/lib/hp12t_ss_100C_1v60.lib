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
                rise_power (scalar) { values ("0.009477"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.000452;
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
            capacitance : 0.000452;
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
                    values ("0.4992, 0.6317, 0.9372", \
                            "0.7126, 0.9232, 1.391", \
                            "0.9773, 1.32, 2.056");
                }
                rise_transition (pc_tbl) {
                    values ("0.7917, 0.7542, 0.824", \
                            "1.76, 1.671, 1.542", \
                            "3.843, 3.665, 3.321");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.246, 0.456, 1.173", \
                            "0.2744, 0.4903, 1.321", \
                            "0.3035, 0.5276, 1.386");
                }
                fall_transition (pc_tbl) {
                    values ("2.421, 2.789, 4.05", \
                            "4.477, 4.856, 6.326", \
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
                    values ("0.4976, 0.63, 0.9353", \
                            "0.7123, 0.9222, 1.389", \
                            "0.9792, 1.32, 2.055");
                }
                rise_transition (pc_tbl) {
                    values ("0.7997, 0.761, 0.8284", \
                            "1.772, 1.68, 1.548", \
                            "3.857, 3.676, 3.33");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2431, 0.4516, 1.167", \
                            "0.2718, 0.4867, 1.315", \
                            "0.3011, 0.5247, 1.381");
                }
                fall_transition (pc_tbl) {
                    values ("2.416, 2.781, 4.038", \
                            "4.472, 4.849, 6.314", \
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
                rise_power (scalar) { values ("0.008298"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004348;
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
            capacitance : 0.0004348;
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
                    values ("0.3382, 0.4934, 0.8506", \
                            "0.3378, 0.5704, 1.118", \
                            "0.2449, 0.5424, 1.36");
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
                    values ("0.1409, 0.2342, 0.5761", \
                            "0.1529, 0.2537, 0.6074", \
                            "0.1621, 0.2699, 0.6478");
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
                    values ("0.3393, 0.4936, 0.8497", \
                            "0.3409, 0.5722, 1.119", \
                            "0.2479, 0.5457, 1.362");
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
                    values ("0.1404, 0.2335, 0.5752", \
                            "0.1523, 0.253, 0.6066", \
                            "0.1614, 0.2692, 0.6471");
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
            capacitance : 0.01287;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.009969"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004583;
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
            capacitance : 0.0004583;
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
            capacitance : 0.0004583;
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
            capacitance : 0.0004583;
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
                    values ("0.5501, 0.6792, 0.9971", \
                            "0.7781, 0.9785, 1.455", \
                            "1.069, 1.391, 2.121");
                }
                rise_transition (pc_tbl) {
                    values ("0.7596, 0.731, 0.8445", \
                            "1.716, 1.632, 1.515", \
                            "3.778, 3.611, 3.27");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2711, 0.4803, 1.193", \
                            "0.3022, 0.5163, 1.344", \
                            "0.3351, 0.5561, 1.412");
                }
                fall_transition (pc_tbl) {
                    values ("2.463, 2.83, 4.084", \
                            "4.525, 4.9, 6.365", \
                            "8.59, 8.979, 10.49");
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
                    values ("0.4877, 0.6187, 0.9129", \
                            "0.7027, 0.9118, 1.37", \
                            "0.9688, 1.31, 2.039");
                }
                rise_transition (pc_tbl) {
                    values ("0.8099, 0.7709, 0.8291", \
                            "1.783, 1.691, 1.563", \
                            "3.867, 3.688, 3.35");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2436, 0.4485, 1.157", \
                            "0.2737, 0.4873, 1.308", \
                            "0.3032, 0.5267, 1.38");
                }
                fall_transition (pc_tbl) {
                    values ("2.416, 2.775, 4.019", \
                            "4.476, 4.85, 6.3", \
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
            capacitance : 0.0148;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.008758"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004355;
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
            capacitance : 0.0004355;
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
            capacitance : 0.0004355;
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
            capacitance : 0.0004355;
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
                    values ("0.3986, 0.5491, 0.9141", \
                            "0.4078, 0.6336, 1.189", \
                            "0.3107, 0.613, 1.432");
                }
                rise_transition (pc_tbl) {
                    values ("0.9895, 0.9615, 1.074", \
                            "2.212, 2.128, 1.998", \
                            "4.844, 4.674, 4.32");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1539, 0.2463, 0.5876", \
                            "0.1672, 0.2669, 0.6191", \
                            "0.1779, 0.2848, 0.6608");
                }
                fall_transition (pc_tbl) {
                    values ("2.191, 2.312, 2.79", \
                            "4.216, 4.348, 4.814", \
                            "8.237, 8.382, 8.881");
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
                    values ("0.3274, 0.4795, 0.8255", \
                            "0.3304, 0.5604, 1.096", \
                            "0.2431, 0.5372, 1.344");
                }
                rise_transition (pc_tbl) {
                    values ("1.045, 1.005, 1.057", \
                            "2.288, 2.193, 2.052", \
                            "4.945, 4.757, 4.403");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.1419, 0.2346, 0.5749", \
                            "0.154, 0.2546, 0.6075", \
                            "0.1629, 0.2708, 0.6486");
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
            capacitance : 0.01288;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.01004"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.0004457;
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
            capacitance : 0.0004457;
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
            capacitance : 0.0004457;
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
            capacitance : 0.0004457;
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
                    values ("0.4878, 0.619, 0.9134", \
                            "0.7019, 0.9117, 1.37", \
                            "0.9662, 1.309, 2.039");
                }
                rise_transition (pc_tbl) {
                    values ("0.8054, 0.7673, 0.8263", \
                            "1.776, 1.686, 1.559", \
                            "3.859, 3.681, 3.345");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2462, 0.4532, 1.165", \
                            "0.2756, 0.4905, 1.315", \
                            "0.3047, 0.5288, 1.385");
                }
                fall_transition (pc_tbl) {
                    values ("2.422, 2.784, 4.035", \
                            "4.48, 4.857, 6.314", \
                            "8.538, 8.932, 10.45");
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
                    values ("0.5508, 0.6797, 0.9974", \
                            "0.779, 0.9792, 1.455", \
                            "1.071, 1.392, 2.121");
                }
                rise_transition (pc_tbl) {
                    values ("0.7583, 0.7301, 0.8441", \
                            "1.714, 1.631, 1.514", \
                            "3.775, 3.609, 3.269");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2741, 0.4848, 1.2", \
                            "0.3044, 0.5195, 1.351", \
                            "0.3369, 0.5584, 1.416");
                }
                fall_transition (pc_tbl) {
                    values ("2.469, 2.839, 4.098", \
                            "4.529, 4.906, 6.377", \
                            "8.593, 8.983, 10.5");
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
            capacitance : 0.01231;
            /* mean energy per PC cycle over codes 0 and 1 at R = 5 ns, 5 fF (pJ) */
            internal_power () {
                rise_power (scalar) { values ("0.009558"); }
                fall_power (scalar) { values ("0"); }
            }
        }
        pin (A) {
            direction : input;
            capacitance : 0.002011;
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
                    values ("0.4964, 0.637, 0.9451", \
                            "0.706, 0.9281, 1.401", \
                            "0.9623, 1.322, 2.067");
                }
                rise_transition (pc_tbl) {
                    values ("0.8158, 0.7521, 0.8158", \
                            "1.817, 1.678, 1.526", \
                            "3.973, 3.703, 3.304");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2136, 0.241, 0.3165", \
                            "0.1937, 0.2307, 0.3185", \
                            "0.1022, 0.1512, 0.2541");
                }
                fall_transition (pc_tbl) {
                    values ("2.355, 2.358, 2.336", \
                            "4.314, 4.335, 4.319", \
                            "8.131, 8.175, 8.183");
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
                    values ("0.4853, 0.6211, 0.9302", \
                            "0.6963, 0.9106, 1.382", \
                            "0.9485, 1.303, 2.045");
                }
                rise_transition (pc_tbl) {
                    values ("0.8401, 0.7897, 0.8409", \
                            "1.835, 1.725, 1.572", \
                            "3.99, 3.756, 3.37");
                }
            }
            timing () {
                related_pin : "PC";
                timing_type : falling_edge;
                cell_fall (pc_tbl) {
                    values ("0.2931, 0.5213, 1.256", \
                            "0.3076, 0.5377, 1.399", \
                            "0.328, 0.5586, 1.446");
                }
                fall_transition (pc_tbl) {
                    values ("2.513, 2.918, 4.214", \
                            "4.542, 4.949, 6.48", \
                            "8.582, 8.99, 10.57");
                }
            }
        }
    }
    cell (hp12t__inv_1) {
        area : 5.6304;
        cell_leakage_power : 1.081;
        pin (A) {
            direction : input;
            capacitance : 0.002212;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.0441, 0.07974, 0.2084", \
                            "0.08086, 0.1276, 0.2569", \
                            "0.1703, 0.2623, 0.4535");
                }
                fall_transition (st_tbl) {
                    values ("0.04542, 0.1059, 0.3505", \
                            "0.08448, 0.1311, 0.3549", \
                            "0.1899, 0.2893, 0.4603");
                }
                cell_rise (st_tbl) {
                    values ("0.04167, 0.07611, 0.2019", \
                            "0.07517, 0.1218, 0.248", \
                            "0.1146, 0.2221, 0.4299");
                }
                rise_transition (st_tbl) {
                    values ("0.05477, 0.1216, 0.3973", \
                            "0.1053, 0.1478, 0.4023", \
                            "0.2491, 0.3297, 0.5388");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                fall_power (scalar) { values ("-0.0007129"); }
                rise_power (scalar) { values ("0.004894"); }
            }
        }
    }
    cell (hp12t__buf_1) {
        area : 11.2608;
        cell_leakage_power : 2.428;
        pin (A) {
            direction : input;
            capacitance : 0.002244;
        }
        pin (X) {
            direction : output;
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.101, 0.1362, 0.2624", \
                            "0.1457, 0.1827, 0.3079", \
                            "0.2615, 0.3094, 0.4379");
                }
                rise_transition (st_tbl) {
                    values ("0.06182, 0.1279, 0.3997", \
                            "0.07072, 0.1316, 0.401", \
                            "0.1622, 0.2113, 0.4278");
                }
                cell_fall (st_tbl) {
                    values ("0.1053, 0.1435, 0.2732", \
                            "0.1481, 0.1873, 0.317", \
                            "0.2314, 0.2912, 0.4232");
                }
                fall_transition (st_tbl) {
                    values ("0.05732, 0.1151, 0.3549", \
                            "0.06638, 0.1202, 0.3581", \
                            "0.1482, 0.1946, 0.375");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.004294"); }
                fall_power (scalar) { values ("0.01017"); }
            }
        }
    }
    cell (hp12t__d2s_1) {
        area : 28.1520;
        cell_leakage_power : 1.414;
        pin (A) {
            direction : input;
            capacitance : 0.00145;
        }
        pin (A_N) {
            direction : input;
            capacitance : 0.00145;
        }
        pin (X) {
            direction : output;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (st_tbl) {
                    values ("0.09414, 0.1359, 0.2695", \
                            "0.1441, 0.1862, 0.32", \
                            "0.2973, 0.3516, 0.488");
                }
                rise_transition (st_tbl) {
                    values ("0.06511, 0.1384, 0.41", \
                            "0.07781, 0.1458, 0.4121", \
                            "0.1784, 0.1913, 0.4363");
                }
            }
            timing () {
                related_pin : "A_N";
                timing_sense : negative_unate;
                cell_fall (st_tbl) {
                    values ("0.3257, 0.3821, 0.5299", \
                            "0.3672, 0.4231, 0.5711", \
                            "0.5131, 0.5705, 0.7192");
                }
                fall_transition (st_tbl) {
                    values ("0.09002, 0.1568, 0.3854", \
                            "0.1082, 0.163, 0.389", \
                            "0.1087, 0.1831, 0.396");
                }
            }
            /* internal energy per output transition at 0.2 ns, 5 fF (pJ) */
            internal_power () {
                related_pin : "A";
                rise_power (scalar) { values ("0.03061"); }
                fall_power (scalar) { values ("0.0307"); }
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
