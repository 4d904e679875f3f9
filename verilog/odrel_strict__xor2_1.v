// odrel_strict__xor2_1, written by odrel.views.verilog
`timescale 1ns / 1ps
module odrel_strict__xor2_1 (A, B, VGND, VNB, VPB, VPWR, X);
  input A;
  input B;
  output X;
  inout VGND;
  inout VNB;
  inout VPB;
  inout VPWR;
  assign X = A ^ B;
  specify
    if (!B) (A +=> X) = (0.238, 0.196);
    if (B) (A -=> X) = (0.186, 0.110);
    if (!A) (B +=> X) = (0.207, 0.180);
    if (A) (B -=> X) = (0.212, 0.112);
  endspecify
endmodule
