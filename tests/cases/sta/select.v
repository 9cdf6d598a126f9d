module select (in, d0, d1, x);
  input in, d0, d1;
  output x;
  wire s, a0, a1;
  cimeta_inv_2 select (.A(in), .Y(s));
  cimeta_inv_2 driver0 (.A(d0), .Y(a0));
  cimeta_inv_2 driver1 (.A(d1), .Y(a1));
  cimeta_mux2_1 mux (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
