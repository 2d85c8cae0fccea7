// ---------------------------------------------------------------------------
// ring_cells.v
// Parity and majority logic for the ring cells' libraries
// ---------------------------------------------------------------------------

module ring_cells (
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire parity,
    output wire majority,
    output wire all_low
);

    assign parity   = a ^ b ^ c;
    assign majority = (a & b) | (b & c) | (a & c);
    assign all_low  = ~(a | b | c | d);

endmodule
