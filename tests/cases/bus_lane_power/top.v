module top (in, te, out);
  input in;
  input te;
  output out;

  fw_ebufn_2_serp2880 lane (.A(in), .TE_B(te), .Z(out));
endmodule
