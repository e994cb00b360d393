/* Test case for tests/test_verify_noise.py: inv_8 at ss_125C_1v60, 2x2 noise tables whose
   narrow-width, heavy-load corner (0.04 ns, 0.05 pF) is clipped (1.6 = vdd: no failure within the
   rails), so every unseen point of each table is judged one-sidedly (design review R4).
   Optimistic: each entry that is not clipped is 0.2 V above the check's own bisection result at
   that grid point, capped at 1.59 V (_low 1.2265625, 1.06875, 1.5765625; _high 1.4828125,
   1.2796875), so the table claims more immunity than the cell has. The _low table fails at its
   unseen points beside the 5 fF column; the _high table, with two clipped corners, leaves too
   little room below vdd to be optimistic there, and its runs pass. */
library ("inv_8_noise_clipped_optimistic") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    nom_temperature : 125;
    nom_voltage : 1.6;
    noise_lut_template ("noise_template_2x2") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.04, 0.08");
                    index_2("0.005, 0.05");
                    values("1.59, 1.6", \
                           "1.4796875, 1.6");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.04, 0.08");
                    index_2("0.005, 0.05");
                    values("1.4265625, 1.6", \
                           "1.26875, 1.59");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
