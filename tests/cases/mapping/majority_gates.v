// ---------------------------------------------------------------------------
// majority_gates.v  majority.v as one MAJ cell
// ---------------------------------------------------------------------------
module majority (a, b, c, y);
  input a;
  input b;
  input c;
  output y;

  MAJ u1 (.A(a), .B(b), .C(c), .Y(y));
endmodule
