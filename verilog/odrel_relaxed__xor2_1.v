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
endmodule
