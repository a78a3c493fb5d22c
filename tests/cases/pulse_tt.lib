/* Test figures for tests/test_pulse_bench.py in the form of the characteriser's Liberty for dipsel__pgen_1,
   not characterisation results. The arc entries at 0.04 ns and 0.01 pF are near the bench's own results on
   the schematic at tt, and the other entries are spread around them. */
library ("dipsel__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "pf");
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5");
        index_2 ("1, 2, 3, 4, 5");
    }
    lu_table_template ("width_template") {
        variable_1 : "related_pin_transition";
        index_1 ("1, 2, 3");
    }
    cell ("dipsel__pgen_1") {
        pin ("CLK") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : min_pulse_width;
                rise_constraint ("width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.55, 0.65, 0.55");
                }
                fall_constraint ("width_template") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.4, 0.75, 1.6");
                }
            }
        }
        pin ("PULSE") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_sense : positive_unate;
                timing_type : combinational_rise;
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.0025, 0.01, 0.02, 0.03");
                    values ("0.0726, 0.10164, 0.13068, 0.15972, 0.18876", \
                            "0.08712, 0.11616, 0.1452, 0.17424, 0.20328", \
                            "0.10164, 0.13068, 0.15972, 0.18876, 0.2178", \
                            "0.11616, 0.1452, 0.17424, 0.20328, 0.23232", \
                            "0.13068, 0.15972, 0.18876, 0.2178, 0.24684");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.0025, 0.01, 0.02, 0.03");
                    values ("0.0591, 0.08274, 0.10638, 0.13002, 0.15366", \
                            "0.07092, 0.09456, 0.1182, 0.14184, 0.16548", \
                            "0.08274, 0.10638, 0.13002, 0.15366, 0.1773", \
                            "0.09456, 0.1182, 0.14184, 0.16548, 0.18912", \
                            "0.10638, 0.13002, 0.15366, 0.1773, 0.20094");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : negative_unate;
                timing_type : combinational_fall;
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.0025, 0.01, 0.02, 0.03");
                    values ("0.315, 0.441, 0.567, 0.693, 0.819", \
                            "0.378, 0.504, 0.63, 0.756, 0.882", \
                            "0.441, 0.567, 0.693, 0.819, 0.945", \
                            "0.504, 0.63, 0.756, 0.882, 1.008", \
                            "0.567, 0.693, 0.819, 0.945, 1.071");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
                    index_2 ("0.0005, 0.0025, 0.01, 0.02, 0.03");
                    values ("0.02685, 0.03759, 0.04833, 0.05907, 0.06981", \
                            "0.03222, 0.04296, 0.0537, 0.06444, 0.07518", \
                            "0.03759, 0.04833, 0.05907, 0.06981, 0.08055", \
                            "0.04296, 0.0537, 0.06444, 0.07518, 0.08592", \
                            "0.04833, 0.05907, 0.06981, 0.08055, 0.09129");
                }
            }
        }
    }
}
