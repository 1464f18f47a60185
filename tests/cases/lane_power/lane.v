module top (in, out);
  input in;
  output out;

  fw_invw4_serp1000 lane (.A(in), .Y(out));
endmodule
