/* Test case for tests/test_verify_prop.py: the format of the propagated-noise groups the own check
   reads (architecture, Propagated noise; Own checks), for the reading tests. inv_8 at ss_125C_1v60
   (process ss, 125 C, vdd 1.6 V); units and output thresholds as the kit's ss_100C_1v60 header
   states them. The values are chosen for the reading tests, not simulated: each entry off the
   h = 0 plane differs from every other (at h = 0 every table holds 0: no glitch), heights lie in
   [0, 0.8 V] (written when the quantity was clipped at 0.8 V; the reader now asks only for heights
   in [0, vdd]). Axes: index_1 input_noise_width (ns), index_2 input_noise_height (V, from 0),
   index_3 total_output_net_capacitance (pF); values one string per (index_1, index_2), index_2
   fastest, each string over index_3. _low: A quiet low, pulse rising (VL); _high: A quiet high,
   pulse falling (VH). */
library ("prop_inv_8_check") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit(1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    nom_process : 1.0;
    nom_temperature : 125;
    nom_voltage : 1.6;
    propagation_lut_template ("propagation_template_3x4x2") {
        variable_1 : "input_noise_width";
        variable_2 : "input_noise_height";
        variable_3 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3, 4");
        index_3("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 16.2656;
        pin ("A") {
            capacitance : 0.0164;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                propagated_noise_height_high ("propagation_template_3x4x2") {
                    index_1("0.01, 0.1, 1");
                    index_2("0, 0.6, 1, 1.4");
                    index_3("0.0005, 0.05");
                    values("0, 0", \
                           "0.0064, 0.0062", \
                           "0.0401, 0.0265", \
                           "0.2485, 0.1515", \
                           "0, 0", \
                           "0.0116, 0.0098", \
                           "0.0716, 0.0458", \
                           "0.442, 0.268", \
                           "0, 0", \
                           "0.015, 0.0122", \
                           "0.09, 0.0572", \
                           "0.553, 0.335");
                }
                propagated_noise_width_high ("propagation_template_3x4x2") {
                    index_1("0.01, 0.1, 1");
                    index_2("0, 0.6, 1, 1.4");
                    index_3("0.0005, 0.05");
                    values("0, 0", \
                           "0.0126, 0.0241", \
                           "0.0156, 0.0297", \
                           "0.0185, 0.0353", \
                           "0, 0", \
                           "0.0885, 0.1684", \
                           "0.109, 0.2072", \
                           "0.1295, 0.2461", \
                           "0, 0", \
                           "0.7385, 1.4034", \
                           "0.909, 1.7272", \
                           "1.0795, 2.0511");
                }
                propagated_noise_height_low ("propagation_template_3x4x2") {
                    index_1("0.01, 0.1, 1");
                    index_2("0, 0.6, 1, 1.4");
                    index_3("0.0005, 0.05");
                    values("0, 0", \
                           "0.0105, 0.0087", \
                           "0.0865, 0.0543", \
                           "0.361, 0.219", \
                           "0, 0", \
                           "0.0188, 0.0141", \
                           "0.154, 0.0952", \
                           "0.642, 0.388", \
                           "0, 0", \
                           "0.024, 0.0176", \
                           "0.193, 0.119", \
                           "0.8, 0.485");
                }
                propagated_noise_width_low ("propagation_template_3x4x2") {
                    index_1("0.01, 0.1, 1");
                    index_2("0, 0.6, 1, 1.4");
                    index_3("0.0005, 0.05");
                    values("0, 0", \
                           "0.0157, 0.03", \
                           "0.0194, 0.037", \
                           "0.0231, 0.0439", \
                           "0, 0", \
                           "0.1106, 0.2104", \
                           "0.1362, 0.2589", \
                           "0.1618, 0.3075", \
                           "0, 0", \
                           "0.9231, 1.7541", \
                           "1.1362, 2.1589", \
                           "1.3493, 2.5637");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
