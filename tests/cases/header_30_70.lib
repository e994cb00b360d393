library ("test_hd__tt_025C_1v80") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_rise : 50.000000000;
    input_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    slew_lower_threshold_pct_rise : 30.000000000;
    slew_lower_threshold_pct_fall : 30.000000000;
    slew_upper_threshold_pct_rise : 70.000000000;
    slew_upper_threshold_pct_fall : 70.000000000;
    slew_derate_from_library : 1.0000000000;
    default_max_transition : 1.5000000000;
    voltage_map ("VPWR", 1.8000000000);
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VNB", 0.0000000000);
    cell ("test_hd__dummy_1") {
        area : 1.0000000000;
    }
}
