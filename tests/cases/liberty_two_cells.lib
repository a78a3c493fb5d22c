library ("dipsel__tt_025C_1v80") {
    delay_model : "table_lookup";
    nom_voltage : 1.8;
    capacitive_load_unit (1, "pf");
    voltage_map ("VPWR", 1.8);
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        index_1 ("1, 2");
    }

    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
    }

    cell ("dipsel__plat_1") {
        area : 18.768; /* 6.9 by 2.72 */
        leakage_power () {
            value : 0.0104837;
            when : "D&!PULSE&Q";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "PULSE";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "PULSE";
                timing_type : rising_edge;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.04");
                    index_2 ("0.0005, 0.0025");
                    values ("0.124226, 0.156096", \
                            "0.133839, 0.165722");
                }
            }
        }
    }
}
