/* Test case: a hand-written Liberty for the margins check (check_margins.py) at ss_125C_1v60.
   The levels are inv_8's as the build of commit c02e410 wrote them (libs/ sample), rounded to
   0.1 mV: vil 0.6590, vih 0.8130, vol 0.0456, voh 1.5521 V. Tests write variants of it. */
library ("inv_8_margins_check") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    nom_temperature : 125;
    nom_voltage : 1.6;
    input_voltage ("inv_8_A") {
        vil : 0.6590;
        vih : 0.8130;
        vimin : 0;
        vimax : 1.6;
    }
    output_voltage ("inv_8_out") {
        vol : 0.0456;
        voh : 1.5521;
        vomin : 0;
        vomax : 1.6;
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 16.2656;
        pin ("A") {
            direction : "input";
            input_voltage : "inv_8_A";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            output_voltage : "inv_8_out";
        }
    }
}
