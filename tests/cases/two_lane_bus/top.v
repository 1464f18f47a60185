// The netlist that scripts/bench-two-lane-bus writes for OpenSTA, kept here for the unit tests
module top (a, te0, a1, te1, y);
  input a;
  input te0;
  input a1;
  input te1;
  output y;
  wire bus;

  fw_ebufn_2_serp2880 lane0 (.A(a), .TE_B(te0), .Z(bus));
  fw_ebufn_2_serp2880 lane1 (.A(a1), .TE_B(te1), .Z(bus));
  sky130_fd_sc_hd__inv_2 receiver (.A(bus), .Y(y));
endmodule
