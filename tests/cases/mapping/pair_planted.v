// ---------------------------------------------------------------------------
// pair_planted.v  pair.v over the cells of cells.lib, unequal at a=0 b=0 c=1
// ---------------------------------------------------------------------------
module pair (a, b, c, y);
  input a;
  input b;
  input c;
  output y;

  MAJ u1 (.A(a), .B(b), .C(c), .Y(y));
endmodule
