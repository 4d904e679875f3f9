// both variants of xor2_1 with their power pins connected
module xor_pair_powered (
  input a,
  input b,
  input c,
  output strict_out,
  output relaxed_out,
  inout vpwr,
  inout vgnd
);
  odrel_strict__xor2_1 strict_gate (.A(a), .B(b), .X(strict_out),
                                    .VGND(vgnd), .VNB(vgnd), .VPB(vpwr), .VPWR(vpwr));
  odrel_relaxed__xor2_1 relaxed_gate (.A(b), .B(c), .X(relaxed_out),
                                      .VGND(vgnd), .VNB(vgnd), .VPB(vpwr), .VPWR(vpwr));
endmodule
