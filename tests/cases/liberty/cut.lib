/* Three cells to cut from, in the style of the kit's Liberty; { and } in comments and strings are not groups */
library ("cimeta_case__tt_025C_1v80") {
    define(cell_description,cell,string);
    comment : "written for the cut { of cells }";
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("cimeta_case__inv_1") {
        area : 3.7536000000;
        cell_footprint : "cimeta_case__inv";
        pin ("A") {
            capacitance : 0.0023; /* { */
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1600000000");
                    values("0.031, 0.52", \
                           "0.42, 0.73");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
            }
        }
    }

    cell (cimeta_case__buf_1) {
        area : 3.7536000000;
        cell_description : "a buffer } drawn { twice";
        pin ("A") {
            capacitance : 0.0017;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }

    cell ("cimeta_case__dfxtp_1") {
        area : 20.019200000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
