// ---------------------------------------------------------------------------------------------
// tdc_decode.sv   fraction and garbled flag from the sampler word
// ---------------------------------------------------------------------------------------------

// Convention: q[j] = 1 while tap j is in its positive half-cycle at the reference edge. A forward
// word at tap-0 phase p (T/24 units) has ones at j = p-11 .. p, and the fraction is the j where
// the word steps from 1 to 0 (q[j] = 1, q[j+1] = 0), so fraction = floor(p) mod 24.
// Mirror reflects the taps about tap 0 (w[j] = q[-j mod 24]), so a backward word decodes to the
// same fraction as a forward word at the same tap-0 phase.
// A word within one bit of an ideal word decodes to that word's fraction. A word one bit from
// two neighbouring ideal words (a bubble beside the boundary) decodes to the end of its run of
// ones. Every other word is garbled.

module tdc_decode (
    input  logic [23:0] q,
    input  logic        mirror,
    output logic [4:0]  fraction,
    output logic [23:0] marker,
    output logic        garbled
);

    // ---------------------------------------------------------------------------------------------
    // Functions
    // ---------------------------------------------------------------------------------------------

    function automatic logic [23:0] reflect(input logic [23:0] x);
        logic [23:0] y;
        for (int j = 0; j < 24; j++)
            y[j] = x[(24 - j) % 24];
        return y;
    endfunction

    // More than one bit set, by a balanced tree
    function automatic logic several(input logic [23:0] x);
        logic [11:0] any1, many1;
        logic [5:0]  any2, many2;
        logic [2:0]  any3, many3;
        for (int j = 0; j < 12; j++) begin
            any1[j]  = x[2*j] | x[2*j+1];
            many1[j] = x[2*j] & x[2*j+1];
        end
        for (int j = 0; j < 6; j++) begin
            any2[j]  = any1[2*j] | any1[2*j+1];
            many2[j] = many1[2*j] | many1[2*j+1] | (any1[2*j] & any1[2*j+1]);
        end
        for (int j = 0; j < 3; j++) begin
            any3[j]  = any2[2*j] | any2[2*j+1];
            many3[j] = many2[2*j] | many2[2*j+1] | (any2[2*j] & any2[2*j+1]);
        end
        return (|many3) | (any3[0] & any3[1]) | (any3[0] & any3[2]) | (any3[1] & any3[2]);
    endfunction

    function automatic logic [4:0] position(input logic [23:0] x);
        logic [4:0] index;
        index = '0;
        for (int j = 0; j < 24; j++)
            if (x[j]) index = index | 5'(j);
        return index;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Bit order
    // ---------------------------------------------------------------------------------------------

    logic [23:0] word;

    assign word = mirror ? reflect(q) : q;

    // ---------------------------------------------------------------------------------------------
    // Complementary halves and bubble correction
    // ---------------------------------------------------------------------------------------------

    // Samplers j and j+12 compare the same two taps, so a pair that agrees holds one wrong bit.
    // Inside a run that bit is isolated from both neighbours and is flipped back. Beside the
    // boundary it only moves the boundary by one step and is left as read.

    logic [11:0] bad_pair;
    logic [23:0] isolated, flip, corrected;

    assign bad_pair  = ~(word[11:0] ^ word[23:12]);
    assign isolated  = (word ^ {word[22:0], word[23]}) & (word ^ {word[0], word[23:1]});
    assign flip      = {bad_pair, bad_pair} & isolated;
    assign corrected = word ^ flip;

    // ---------------------------------------------------------------------------------------------
    // Single boundary
    // ---------------------------------------------------------------------------------------------

    logic [23:0] boundary;

    assign boundary = corrected & ~{corrected[0], corrected[23:1]};

    assign garbled  = !(|boundary) || several(boundary) || several({12'd0, bad_pair})
                      || (|(flip[11:0] & flip[23:12]));
    assign fraction = position(boundary);
    assign marker   = boundary;

endmodule
