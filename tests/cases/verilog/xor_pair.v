// both variants of xor2_1 as a synthesised netlist leaves them, without power pins
module xor_pair (
  input a,
  input b,
  input c,
  output strict_out,
  output relaxed_out
);
  odrel_strict__xor2_1 strict_gate (.A(a), .B(b), .X(strict_out));
  odrel_relaxed__xor2_1 relaxed_gate (.A(b), .B(c), .X(relaxed_out));
endmodule
