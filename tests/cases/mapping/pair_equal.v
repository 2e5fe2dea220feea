// ---------------------------------------------------------------------------
// pair_equal.v  pair.v over the cells of cells.lib, equal to it
// ---------------------------------------------------------------------------
module pair (a, b, c, y);
  input a;
  input b;
  input c;
  output y;
  wire both;
  wire not_c;

  NAND2 u1 (.A(a), .B(b), .Y(both));
  INV u2 (.A(c), .Y(not_c));
  NAND2 u3 (.A(both), .B(not_c), .Y(y));
endmodule
