library ("comparison_ours") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    default_operating_conditions : "tt_025C_1v80";
    cell ("dipsel__plat_1") {
        area : 20;
        cell_leakage_power : 0.008;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "PULSE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.003;
            internal_power () {
                rise_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("0.050, 0.060"); }
                fall_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("0.070, 0.080"); }
            }
            timing () {
                related_pin : "PULSE";
                timing_type : setup_falling;
                rise_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("0.100, 0.300", "0.400, 0.500"); }
                fall_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("0.080, 0.350", "0.450, 0.550"); }
            }
            timing () {
                related_pin : "PULSE";
                timing_type : hold_falling;
                rise_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("-0.090, 0.010", "0.020, 0.030"); }
                fall_constraint ("constraint") { index_1 ("0.01, 0.5"); index_2 ("0.01, 0.5"); values ("-0.030, -0.200", "-0.210, -0.220"); }
            }
        }
        pin ("PULSE") {
            direction : "input";
            capacitance : 0.004;
            internal_power () {
                rise_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("0.004, 0.040"); }
                fall_power ("power_inputs") { index_1 ("0.01, 0.5"); values ("0.006, 0.060"); }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            internal_power () {
                related_pin : "PULSE";
                rise_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.025, 0.030, 0.035", "0.090, 0.091, 0.092"); }
                fall_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.012, 0.010, 0.008", "0.080, 0.081, 0.082"); }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.500, 0.500, 0.500", "0.500, 0.500, 0.500"); }
                fall_power ("power_outputs") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.500, 0.500, 0.500", "0.500, 0.500, 0.500"); }
            }
            timing () {
                related_pin : "PULSE";
                timing_type : rising_edge;
                cell_rise ("delay") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.120, 0.160, 0.500", "0.600, 0.700, 0.800"); }
                cell_fall ("delay") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.150, 0.200, 0.450", "0.650, 0.750, 0.850"); }
            }
            timing () {
                related_pin : "D";
                timing_type : combinational;
                cell_rise ("delay") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.150, 0.240, 0.400", "0.300, 0.500, 0.700"); }
                cell_fall ("delay") { index_1 ("0.01, 0.5"); index_2 ("0.001, 0.002, 0.004"); values ("0.120, 0.180, 0.450", "0.350, 0.550, 0.750"); }
            }
        }
    }
}
