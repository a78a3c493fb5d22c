library ("comparison_kit") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, "ff");
    default_operating_conditions : "tt_025C_1v80";
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 16;
        cell_leakage_power : 10;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 1.5;
            internal_power () {
                rise_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("9.0, 9.5"); }
                fall_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("8.0, 8.5"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : setup_falling;
                rise_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.02, 0.5"); values ("0.050, 0.300", "0.400, 0.500"); }
                fall_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.02, 0.5"); values ("0.125, 0.020", "0.030, 0.040"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : hold_falling;
                rise_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.02, 0.5"); values ("-0.020, -0.300", "-0.310, -0.320"); }
                fall_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.02, 0.5"); values ("-0.060, 0.040", "0.050, 0.060"); }
            }
        }
        pin ("GATE") {
            direction : "input";
            capacitance : 2.0;
            internal_power () {
                rise_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("3.0, 30.0"); }
                fall_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("4.0, 40.0"); }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("70.0, 70.0, 70.0", "70.0, 70.0, 70.0"); }
                fall_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("70.0, 70.0, 70.0", "70.0, 70.0, 70.0"); }
            }
            internal_power () {
                related_pin : "GATE";
                rise_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("15.0, 20.0, 25.0", "60.0, 61.0, 62.0"); }
                fall_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("17.0, 16.0, 15.0", "50.0, 51.0, 52.0"); }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                cell_rise ("delay") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("0.100, 0.200, 0.600", "0.700, 0.800, 0.900"); }
                cell_fall ("delay") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("0.110, 0.300, 0.500", "0.650, 0.750, 0.850"); }
            }
            timing () {
                related_pin : "GATE";
                timing_type : rising_edge;
                cell_rise ("delay") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("0.350, 0.400, 0.450", "0.600, 0.700, 0.800"); }
                cell_fall ("delay") { index_1 ("0.01, 0.5"); index_2 ("1, 3, 6"); values ("0.090, 0.150, 0.650", "0.650, 0.750, 0.850"); }
            }
        }
    }
}
