/* Test case for tests/test_verify_noise.py: inv_8 at ss_125C_1v60 (process ss, 125 C, vdd 1.6 V)
   with noise_immunity_high and noise_immunity_low tables for the own checks (architecture, Own
   checks). Units and output thresholds as the kit's ss_100C_1v60 header states them. The values
   are the bisection results of the check's first version on the withdrawn 50% criterion (design
   review R8; check_glitch.sp, 10 steps, vdd/1024) at the grid points, run while writing this case;
   no value is taken from the tool or the kit. The tests now read this file as a Liberty input (its
   groups, templates and header; the model-cell tests take its header), not for its values, which
   the unity-gain criterion does not reproduce. The width axis is the doubling sequence from
   0.01 ns that ended where the 50% failing height at the heaviest load (0.05 pF) stopped changing
   by a bisection step: 1310.72 ns for _low, 2621.44 ns for _high. Entries of 1.6 (vdd) were
   clipped: no failure within the rails. */
library ("inv_8_noise_check") {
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
    noise_lut_template ("noise_template_19x3") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19");
        index_2("1, 2, 3");
    }
    noise_lut_template ("noise_template_18x3") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18");
        index_2("1, 2, 3");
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
                noise_immunity_high ("noise_template_19x3") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48, 40.96, 81.92, 163.84, 327.68, 655.36, 1310.72, 2621.44");
                    index_2("0.0005, 0.005, 0.05");
                    values("1.6, 1.6, 1.6", \
                           "1.465625, 1.6, 1.6", \
                           "1.278125, 1.4828125, 1.6", \
                           "1.14375, 1.2796875, 1.6", \
                           "1.0484375, 1.140625, 1.6", \
                           "0.98125, 1.04375, 1.3703125", \
                           "0.9359375, 0.978125, 1.2046875", \
                           "0.9078125, 0.934375, 1.0875", \
                           "0.8875, 0.90625, 1.0078125", \
                           "0.8765625, 0.8875, 0.9546875", \
                           "0.86875, 0.875, 0.91875", \
                           "0.8640625, 0.8671875, 0.896875", \
                           "0.8609375, 0.8640625, 0.88125", \
                           "0.8609375, 0.8609375, 0.871875", \
                           "0.859375, 0.859375, 0.865625", \
                           "0.859375, 0.859375, 0.8625", \
                           "0.859375, 0.859375, 0.8609375", \
                           "0.859375, 0.859375, 0.859375", \
                           "0.859375, 0.859375, 0.859375");
                }
                noise_immunity_low ("noise_template_18x3") {
                    index_1("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64, 1.28, 2.56, 5.12, 10.24, 20.48, 40.96, 81.92, 163.84, 327.68, 655.36, 1310.72");
                    index_2("0.0005, 0.005, 0.05");
                    values("1.4609375, 1.6, 1.6", \
                           "1.240625, 1.4640625, 1.6", \
                           "1.08125, 1.2265625, 1.6", \
                           "0.9734375, 1.06875, 1.5765625", \
                           "0.8984375, 0.9625, 1.3015625", \
                           "0.8453125, 0.890625, 1.121875", \
                           "0.8078125, 0.840625, 1.0015625", \
                           "0.784375, 0.80625, 0.91875", \
                           "0.7671875, 0.7828125, 0.8609375", \
                           "0.7578125, 0.7671875, 0.8203125", \
                           "0.7515625, 0.7578125, 0.79375", \
                           "0.746875, 0.75, 0.775", \
                           "0.7453125, 0.746875, 0.7609375", \
                           "0.74375, 0.7453125, 0.753125", \
                           "0.74375, 0.74375, 0.7484375", \
                           "0.74375, 0.74375, 0.7453125", \
                           "0.74375, 0.74375, 0.74375", \
                           "0.7421875, 0.74375, 0.74375");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
