// ---------------------------------------------------------------------------
// pair.v  made-up RTL of the mapping check's unit tests
// ---------------------------------------------------------------------------
module pair (
    input  a,
    input  b,
    input  c,
    output y
);

    assign y = (a & b) | c;

endmodule
