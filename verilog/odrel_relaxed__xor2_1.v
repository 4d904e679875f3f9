// odrel_relaxed__xor2_1, written by odrel.views.verilog
`timescale 1ns / 1ps
module odrel_relaxed__xor2_1 (A, B, VGND, VNB, VPB, VPWR, X);
  input A;
  input B;
  output X;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  assign X = A ^ B;
  specify
    if (!B) (A +=> X) = (0.233, 0.191);
    if (B) (A -=> X) = (0.177, 0.095);
    if (!A) (B +=> X) = (0.200, 0.175);
    if (A) (B -=> X) = (0.206, 0.098);
  endspecify
endmodule
