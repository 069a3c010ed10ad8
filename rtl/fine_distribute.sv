// ---------------------------------------------------------------------------------------------
// fine_distribute.sv   fine code to the twelve segments' group bits
// ---------------------------------------------------------------------------------------------

// Segment s holds floor(code/12) + (s < code mod 12) unit pairs, so code k+1 adds one pair to
// segment k mod 12. Group weights are 1, 2, 4, 8 and 7: counts 16 to 22 set the 7-pair group
// and carry count-7 on the binary groups. The map is a 256-entry table built at elaboration, so
// that synthesis makes each group bit a function of the eight code bits.

module fine_distribute (
    input  logic [7:0]  code,
    output logic [59:0] groups
);

    function automatic logic [4:0] encode(input int count);
        return (count > 15) ? {1'b1, 4'(count - 7)} : {1'b0, 4'(count)};
    endfunction

    function automatic logic [59:0] spread(input int value);
        logic [59:0] bits;
        for (int s = 0; s < 12; s++)
            bits[5*s +: 5] = encode(value / 12 + ((s < value % 12) ? 1 : 0));
        return bits;
    endfunction

    always_comb begin
        groups = '0;
        for (int value = 0; value < 256; value++)
            if (code == 8'(value)) groups = spread(value);
    end

endmodule
