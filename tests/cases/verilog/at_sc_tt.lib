/*
 * Three cells in the shape of the characteriser's Liberty, for the Verilog writer's tests.
 * The entry at slew 0.1 ns and load 0.01 pF is the middle one of every table, and no two
 * tables share it.
 */
library ("at_sc_tt") {
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    lu_table_template ("delay_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.001, 0.01, 0.05");
    }
    lu_table_template ("constraint_3x3") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("0.01, 0.1, 0.5");
        index_2 ("0.01, 0.1, 0.5");
    }

    cell ("at_mux2i_1") {
        area : 10.0096;
        pg_pin ("VGND") { pg_type : primary_ground; voltage_name : "VGND"; }
        pg_pin ("VNB") { pg_type : pwell; voltage_name : "VNB"; }
        pg_pin ("VPB") { pg_type : nwell; voltage_name : "VPB"; }
        pg_pin ("VPWR") { pg_type : primary_power; voltage_name : "VPWR"; }
        pin ("A0") { direction : input; capacitance : 0.0021; }
        pin ("A1") { direction : input; capacitance : 0.0022; }
        pin ("S") { direction : input; capacitance : 0.0035; }
        pin ("Y") {
            direction : output;
            function : "!((A0&!S)|(A1&S))";
            timing () {
                related_pin : "A0";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.031, 0.052, 0.093", \
                            "0.044, 0.065, 0.106", \
                            "0.081, 0.102, 0.143");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.021, 0.032, 0.063", "0.034, 0.0454, 0.076", "0.071, 0.082, 0.113");
                }
                rise_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.02, 0.05, 0.2", "0.03, 0.06, 0.21", "0.08, 0.1, 0.25");
                }
                fall_transition ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.02, 0.04, 0.15", "0.03, 0.05, 0.16", "0.07, 0.09, 0.2");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.032, 0.053, 0.094", "0.045, 0.0666, 0.107", "0.082, 0.103, 0.144");
                }
                cell_fall ("delay_3x3") {
                    values ("0.022, 0.033, 0.064", "0.035, 0.0467, 0.077", "0.072, 0.083, 0.114");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : non_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.041, 0.062, 0.103", "0.054, 0.0788, 0.116", "0.091, 0.112, 0.153");
                }
                cell_fall ("delay_3x3") {
                    index_1 ("0.01, 0.1, 0.5");
                    index_2 ("0.001, 0.01, 0.05");
                    values ("0.031, 0.042, 0.073", "0.044, 0.0569, 0.086", "0.081, 0.092, 0.123");
                }
            }
        }
    }

    cell ("at_einvp_1") {
        area : 6.256;
        pg_pin ("VGND") { pg_type : primary_ground; }
        pg_pin ("VNB") { pg_type : pwell; }
        pg_pin ("VPB") { pg_type : nwell; }
        pg_pin ("VPWR") { pg_type : primary_power; }
        pin ("A") { direction : input; capacitance : 0.0024; }
        pin ("TE") { direction : input; capacitance : 0.0025; }
        pin ("Z") {
            direction : output;
            function : "!A";
            three_state : "!TE";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("delay_3x3") {
                    values ("0.01, 0.02, 0.03", "0.04, 0.055, 0.06", "0.07, 0.08, 0.09");
                }
                cell_fall ("delay_3x3") {
                    values ("0.011, 0.021, 0.031", "0.041, 0.036, 0.061", "0.071, 0.081, 0.091");
                }
            }
            // enable: cell_rise is Z to 1, cell_fall is Z to 0
            timing () {
                related_pin : "TE";
                timing_sense : positive_unate;
                timing_type : three_state_enable;
                cell_rise ("delay_3x3") {
                    values ("0.1, 0.2, 0.3", "0.4, 0.111, 0.6", "0.7, 0.8, 0.9");
                }
                cell_fall ("delay_3x3") {
                    values ("0.1, 0.2, 0.3", "0.4, 0.122, 0.6", "0.7, 0.8, 0.9");
                }
            }
            // disable: cell_rise is 0 to Z, cell_fall is 1 to Z
            timing () {
                related_pin : "TE";
                timing_sense : negative_unate;
                timing_type : three_state_disable;
                cell_rise ("delay_3x3") {
                    values ("0.1, 0.2, 0.3", "0.4, 0.133, 0.6", "0.7, 0.8, 0.9");
                }
                cell_fall ("delay_3x3") {
                    values ("0.1, 0.2, 0.3", "0.4, 0.144, 0.6", "0.7, 0.8, 0.9");
                }
            }
        }
    }

    cell ("at_dfxtp_ov_1") {
        area : 23.7728;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") { pg_type : primary_ground; }
        pg_pin ("VNB") { pg_type : pwell; }
        pg_pin ("VPB") { pg_type : nwell; }
        pg_pin ("VPWR") { pg_type : primary_power; }
        pin ("CLK") { direction : input; clock : true; capacitance : 0.0018; }
        pin ("D") {
            direction : input;
            capacitance : 0.0017;
            timing () {
                related_pin : "CLK";
                timing_type : setup_rising;
                rise_constraint ("constraint_3x3") {
                    values ("0.08, 0.09, 0.12", "0.07, 0.08, 0.11", "0.05, 0.06, 0.09");
                }
                fall_constraint ("constraint_3x3") {
                    values ("0.11, 0.13, 0.17", "0.10, 0.12, 0.16", "0.08, 0.10, 0.14");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : hold_rising;
                rise_constraint ("constraint_3x3") {
                    values ("-0.03, -0.04, -0.06", "-0.02, -0.03, -0.05", "0.01, -0.01, -0.03");
                }
                fall_constraint ("constraint_3x3") {
                    values ("-0.05, -0.06, -0.08", "-0.04, -0.05, -0.07", "-0.01, -0.03, -0.05");
                }
            }
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise ("delay_3x3") {
                    values ("0.25, 0.28, 0.33", "0.27, 0.301, 0.35", "0.33, 0.36, 0.41");
                }
                cell_fall ("delay_3x3") {
                    values ("0.23, 0.26, 0.31", "0.25, 0.279, 0.33", "0.31, 0.34, 0.39");
                }
                rise_transition ("delay_3x3") {
                    values ("0.03, 0.06, 0.2", "0.03, 0.06, 0.2", "0.04, 0.07, 0.21");
                }
                fall_transition ("delay_3x3") {
                    values ("0.02, 0.05, 0.16", "0.02, 0.05, 0.16", "0.03, 0.06, 0.17");
                }
            }
        }
    }
}
