/* A test case written by hand for tests/chain.test */
library (chain_cells) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, pf);
    nom_voltage : 1.8;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.010000, 0.210000");
        index_2 ("0.001000, 0.051000");
    }
    cell ("uxt_inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002000;
            rise_capacitance : 0.002200;
            fall_capacitance : 0.001800;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.030000, 0.430000", \
                        "0.070000, 0.470000" );
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.020000, 0.520000", \
                        "0.020000, 0.520000" );
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.020000, 0.220000", \
                        "0.040000, 0.240000" );
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.014000, 0.314000", \
                        "0.014000, 0.314000" );
                }
            }
        }
    }
    cell ("uxt_inv_2") {
        area : 5.0048;
        pin ("A") {
            direction : "input";
            capacitance : 0.004000;
            rise_capacitance : 0.004400;
            fall_capacitance : 0.003600;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.027000, 0.227000", \
                        "0.067000, 0.267000" );
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.015000, 0.265000", \
                        "0.015000, 0.265000" );
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.019000, 0.119000", \
                        "0.039000, 0.139000" );
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.011000, 0.161000", \
                        "0.011000, 0.161000" );
                }
            }
        }
    }
    cell ("uxt_inv_4") {
        area : 7.5072;
        pin ("A") {
            direction : "input";
            capacitance : 0.008000;
            rise_capacitance : 0.008800;
            fall_capacitance : 0.007200;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.026000, 0.126000", \
                        "0.066000, 0.166000" );
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.012500, 0.137500", \
                        "0.012500, 0.137500" );
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.019000, 0.069000", \
                        "0.039000, 0.089000" );
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.009500, 0.084500", \
                        "0.009500, 0.084500" );
                }
            }
        }
    }
    cell ("uxt_inv_8") {
        area : 13.7632;
        pin ("A") {
            direction : "input";
            capacitance : 0.016000;
            rise_capacitance : 0.017600;
            fall_capacitance : 0.014400;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.026000, 0.076000", \
                        "0.066000, 0.116000" );
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.011250, 0.073750", \
                        "0.011250, 0.073750" );
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.019500, 0.044500", \
                        "0.039500, 0.064500" );
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.008750, 0.046250", \
                        "0.008750, 0.046250" );
                }
            }
        }
    }
    cell ("uxt_inv_16") {
        area : 23.7728;
        pin ("A") {
            direction : "input";
            capacitance : 0.032000;
            rise_capacitance : 0.035200;
            fall_capacitance : 0.028800;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.026500, 0.051500", \
                        "0.066500, 0.091500" );
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.010625, 0.041875", \
                        "0.010625, 0.041875" );
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.020250, 0.032750", \
                        "0.040250, 0.052750" );
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.010000, 0.210000");
                    index_2 ("0.001000, 0.051000");
                    values ( \
                        "0.008375, 0.027125", \
                        "0.008375, 0.027125" );
                }
            }
        }
    }
}
