// Functional models of the Cimeta cells.

`timescale 1ns / 1ps

`celldefine
module cimeta_inv_2 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
`endcelldefine

`celldefine
module cimeta_inv_4 (A, Y);
  input A;
  output Y;
  not (Y, A);
endmodule
`endcelldefine

`celldefine
module cimeta_tap_1 ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
`endcelldefine

`celldefine
module cimeta_fill_1 ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
`endcelldefine

`celldefine
module cimeta_fill_2 ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
`endcelldefine

`celldefine
module cimeta_fill_4 ();
  supply1 VPWR;
  supply0 VGND;
  supply1 VPB;
  supply0 VNB;
endmodule
`endcelldefine
