/* Test case: a hand-written Liberty for verify.check_capacitance (design values, not measured).
   Pin capacitance 0.0164 pF: the tool's fast-ramp figure at tt_025C_1v80 was 0.01644 pF rise
   and fall. Only the lightest load of index_2 (0.0005 pF) is read by the check. */
library ("inv_8_cap_check") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    nom_temperature : 25;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    nom_voltage : 1.8;
    lu_table_template ("delay_template_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 16.2656;
        pin ("A") {
            capacitance : 0.0164;
            direction : "input";
            fall_capacitance : 0.0164;
            rise_capacitance : 0.0164;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 1.5;
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 1.3");
                    values("0.02, 0.9", \
                           "0.2, 1.1");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
