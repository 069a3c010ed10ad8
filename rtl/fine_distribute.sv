// ---------------------------------------------------------------------------------------------
// fine_distribute.sv   fine code to the twelve segments' group bits
// ---------------------------------------------------------------------------------------------

// Segment s holds floor(code/12) + (s < code mod 12) unit pairs, so code k+1 adds one pair to
// segment k mod 12. Group weights are 1, 2, 4, 8 and 7: counts 16 to 22 set the 7-pair group
// and carry count-7 on the binary groups.

module fine_distribute (
    input  logic [7:0]  code,
    output logic [59:0] groups
);

    function automatic logic [4:0] encode(input logic [4:0] count);
        return (count > 5'd15) ? {1'b1, 4'(count - 5'd7)} : {1'b0, 4'(count)};
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Quotient and remainder by 12
    // ---------------------------------------------------------------------------------------------

    // code/12 = (code/4)/3, and the remainder is 4*((code/4) mod 3) + code mod 4.

    logic [5:0] quarter;
    logic [4:0] quotient;
    logic [1:0] third;
    logic [3:0] remainder;

    assign quarter   = code[7:2];
    assign quotient  = 5'(quarter / 6'd3);
    assign third     = 2'(quarter % 6'd3);
    assign remainder = {third, code[1:0]};

    // ---------------------------------------------------------------------------------------------
    // Segments
    // ---------------------------------------------------------------------------------------------

    // Every segment holds the quotient or one more, so both encodings are formed once.

    logic [4:0] low, high;

    assign low  = encode(quotient);
    assign high = encode(quotient + 5'd1);

    for (genvar s = 0; s < 12; s++) begin : segment
        assign groups[5*s +: 5] = (4'(s) < remainder) ? high : low;
    end

endmodule
