/*
  Test input of tests/test_manifest.py: inv_8, a21oi_1 and a22oi_2 at ss_125C_1v60 with every entry of the
  manifest's CI subset (NLDM, capacitance, margins and noise_immunity).
  The values are placeholders: the manifest check reads presence, never values.
*/
library ("stray_pulse__ss_125C_1v60") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1, "pf");
    nom_voltage : 1.6;
    nom_temperature : 125;
    input_voltage ("inv_8_A") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    output_voltage ("inv_8_out") {
        vol : 0.05;
        voh : 1.55;
        vomin : 0;
        vomax : 1.6;
    }
    input_voltage ("a21oi_1_A1") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    input_voltage ("a21oi_1_A2") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    input_voltage ("a21oi_1_B1") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    output_voltage ("a21oi_1_out") {
        vol : 0.05;
        voh : 1.55;
        vomin : 0;
        vomax : 1.6;
    }
    input_voltage ("a22oi_2_A1") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    input_voltage ("a22oi_2_A2") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    input_voltage ("a22oi_2_B1") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    input_voltage ("a22oi_2_B2") {
        vil : 0.6;
        vih : 0.9;
        vimin : 0;
        vimax : 1.6;
    }
    output_voltage ("a22oi_2_out") {
        vol : 0.05;
        voh : 1.55;
        vomin : 0;
        vomax : 1.6;
    }
    lu_table_template ("delay_template_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    noise_lut_template ("noise_template_2x2") {
        variable_1 : "input_noise_width";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "inv_8_A";
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            output_voltage : "inv_8_out";
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__a21oi_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a21oi_1_A1";
            rise_capacitance : 0.0021;
        }
        pin ("A2") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a21oi_1_A2";
            rise_capacitance : 0.0021;
        }
        pin ("B1") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a21oi_1_B1";
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A2&!B1)";
            output_voltage : "a21oi_1_out";
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("sky130_fd_sc_hd__a22oi_2") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A1") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a22oi_2_A1";
            rise_capacitance : 0.0021;
        }
        pin ("A2") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a22oi_2_A2";
            rise_capacitance : 0.0021;
        }
        pin ("B1") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a22oi_2_B1";
            rise_capacitance : 0.0021;
        }
        pin ("B2") {
            capacitance : 0.002;
            direction : "input";
            fall_capacitance : 0.0019;
            input_voltage : "a22oi_2_B2";
            rise_capacitance : 0.0021;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)";
            output_voltage : "a22oi_2_out";
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_rise ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                cell_fall ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                rise_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                fall_transition ("delay_template_2x2") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_high ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                noise_immunity_low ("noise_template_2x2") {
                    index_1("0.05, 1");
                    index_2("0.001, 0.05");
                    values("0.1, 0.2", \
                           "0.3, 0.4");
                }
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
}
