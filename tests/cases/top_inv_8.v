// One inv_8 (tests/test_rules_sta.py).
module top (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_8 u1 (.A(a), .Y(y));
endmodule
