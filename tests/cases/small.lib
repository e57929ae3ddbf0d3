library ("small") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    lu_table_template ("delay_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("check_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    /* slew 0.1 or 0.3 ns against load 0.01, 0.02 or 0.04 pF */
    cell ("buffer") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0020000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2_3") {
                    index_1("0.1000000000, 0.3000000000");
                    index_2("0.0100000000, 0.0200000000, 0.0400000000");
                    values("0.1000000000, 0.2000000000, 0.4000000000", \
                        "0.3000000000, 0.4000000000, 0.6000000000");
                }
                rise_transition ("delay_2_3") {
                    index_1("0.1000000000, 0.3000000000");
                    index_2("0.0100000000, 0.0200000000, 0.0400000000");
                    values("0.0500000000, 0.0600000000, 0.0800000000", \
                        "0.0700000000, 0.0800000000, 0.1000000000");
                }
            }
        }
    }
    cell ("flop") {
        pin ("CLK") {
            capacitance : 0.0017000000;
            direction : "input";
        }
        pin ("D") {
            capacitance : 0.0019000000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("check_2_2") {
                    index_1("0.1000000000, 0.5000000000");
                    index_2("0.1000000000, 0.5000000000");
                    values("0.0500000000, 0.2500000000", \
                        "0.0100000000, 0.2100000000");
                }
            }
        }
    }
}
