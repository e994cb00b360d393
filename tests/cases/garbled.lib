/* Test case: a library group whose cell group never closes its brace. */
library ("garbled") {
    time_unit : "1ns";
    capacitive_load_unit(1, "pf");
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 16.2656;
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0164;
        }
}
