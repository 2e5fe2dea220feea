// ---------------------------------------------------------------------------
// majority.v  made-up RTL of a majority of three
// ---------------------------------------------------------------------------
module majority (
    input  a,
    input  b,
    input  c,
    output y
);

    assign y = (a & b) | (a & c) | (b & c);

endmodule
