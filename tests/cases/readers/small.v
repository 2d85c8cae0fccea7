// ---------------------------------------------------------------------------
// small.v
// Comparator and majority voter for the readers check
// ---------------------------------------------------------------------------

module compare_vote (
    input  wire [1:0] a,
    input  wire [1:0] b,
    input  wire       x,
    input  wire       y,
    input  wire       z,
    output wire       a_greater,
    output wire       a_equal,
    output wire       majority
);

    // Two-bit magnitude compare
    assign a_greater = (a > b);
    assign a_equal   = (a == b);

    // Three-input majority
    assign majority  = (x & y) | (y & z) | (x & z);

endmodule
