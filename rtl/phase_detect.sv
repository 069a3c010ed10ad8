// ---------------------------------------------------------------------------------------------
// phase_detect.sv   phase error from count and fraction, two stages
// ---------------------------------------------------------------------------------------------

// Convention: r = decoded fraction - window (mod 24), so cnt0 steps at r = 0, and target is given
// in r.
// The count names the last cnt0 step at or before the reference edge, and 24*count + r is the
// DCO phase in TDC steps. The reference is a count that advances 24 a reference cycle, and the
// error is 2*pe + 1 half-steps with pe = 24*(count - reference) + r - target, held to +-255 steps.
// Stage one selects the count; stage two forms the error; each ends in a register, so the error
// of a sample leaves two clock edges after the sample arrives.

module phase_detect #(
    parameter int TOL_TRACK = 1,
    parameter int TOL_ACQ   = 4
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [4:0]        fraction,
    input  logic [23:0]       marker,
    input  logic [4:0]        window,
    input  logic              garbled,
    input  logic [7:0]        cnt0,
    input  logic [7:0]        cnt12,
    input  logic [4:0]        target,
    input  logic              track,
    output logic signed [9:0] error,
    output logic              valid
);

    // ---------------------------------------------------------------------------------------------
    // Stage one: count selection
    // ---------------------------------------------------------------------------------------------

    // cnt0 is read for r 6 to 18, at least T/4 from its step. Elsewhere cnt12 stands in, plus the
    // offset between the counters, plus one before cnt0's step. The offset is learnt where both
    // counters are safe and cnt0 is read (r 6 to 8 and 16 to 18). Until it is known, cnt12 runs on
    // the last offset held, and stage two drops a sample that changes counter unless it teaches
    // the offset, because counters can power up any number of counts apart.

    // The sums that do not need the fraction are formed beside the decoder, and the decoder's
    // one-hot marker selects among them through masks of r turned by the window, so the count
    // path holds no adder after the decoder.

    function automatic logic [23:0] turned(input logic [23:0] mask, input logic [4:0] by);
        logic [47:0] doubled;
        doubled = {24'd0, mask} << by;
        return doubled[23:0] | doubled[47:24];
    endfunction

    function automatic logic [4:0] modulo24(input logic [4:0] a, input logic [4:0] b);
        logic signed [6:0] d;
        d = $signed({2'b00, a}) - $signed({2'b00, b});
        return (d < 0) ? 5'(d + 7'sd24) : 5'(d);
    endfunction

    localparam logic [23:0] SAFE   = 24'h07FFC0,   // r 6 to 18
                            AFTER  = 24'h00003F,   // r 0 to 5
                            LEARN  = 24'h0701C0,   // r 6 to 8 and 16 to 18
                            BEFORE = 24'h000FFF;   // r 0 to 11

    logic [23:0] safe_mask, after_mask, learn_mask, before_mask;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            safe_mask   <= SAFE;
            after_mask  <= AFTER;
            learn_mask  <= LEARN;
            before_mask <= BEFORE;
        end else begin
            safe_mask   <= turned(SAFE, window);
            after_mask  <= turned(AFTER, window);
            learn_mask  <= turned(LEARN, window);
            before_mask <= turned(BEFORE, window);
        end
    end

    logic       offset_known, cnt0_safe, learn, after_edge, before_half;
    logic [7:0] offset, count, stand_in, stand_in_after, difference, difference_before;
    logic [4:0] r;

    assign stand_in          = cnt12 + offset;
    assign stand_in_after    = cnt12 + offset + 8'd1;
    assign difference        = cnt0 - cnt12;
    assign difference_before = cnt0 - cnt12 - 8'd1;

    assign cnt0_safe   = |(marker & safe_mask);
    assign after_edge  = |(marker & after_mask);
    assign before_half = |(marker & before_mask);
    assign learn       = !garbled && |(marker & learn_mask);
    assign count       = cnt0_safe ? cnt0 : (after_edge ? stand_in_after : stand_in);
    assign r           = modulo24(fraction, window);

    logic       usable_1, from12_1, trusted_1;
    logic [7:0] count_1;
    logic [4:0]        fraction_1;
    logic signed [5:0] offset_1;
    logic              track_1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset       <= '0;
            offset_known <= 1'b0;
            usable_1     <= 1'b0;
            from12_1     <= 1'b0;
            trusted_1    <= 1'b0;
            count_1      <= '0;
            fraction_1   <= '0;
            offset_1     <= '0;
            track_1      <= 1'b0;
        end else begin
            if (!enable) begin
                offset_known <= 1'b0;
            end else if (learn) begin
                offset       <= before_half ? difference_before : difference;
                offset_known <= 1'b1;
            end
            usable_1   <= enable && !garbled;
            from12_1   <= !cnt0_safe;
            trusted_1  <= offset_known || learn;
            count_1    <= count;
            fraction_1 <= r;
            offset_1   <= $signed({1'b0, r}) - $signed({1'b0, target});
            track_1    <= track;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Stage two: plausibility and reference alignment
    // ---------------------------------------------------------------------------------------------

    // A sample is dropped when its count step is not 24 +- tolerance from the last usable one.
    // The first sample places the reference within half a DCO cycle of the target. A dropped
    // sample moves the reference by whole DCO cycles only, to the phase nearest the last one, so
    // the fraction keeps its meaning against the target. After a garbled word the next step is
    // judged against 48 +- tolerance, and after three the base is given up.

    logic              started, have_base, base_from12, running;
    logic [7:0]        base_next, expected;
    logic signed [7:0] base_cycles;
    logic [4:0]        base_fraction;
    logic [1:0]        gap;

    // base_next is the last usable count plus 24 for every cycle since it, so the count step is
    // one subtraction. A plausible sample keeps the reference, which then moves on by 24.

    logic              plausible, aligned;
    logic [7:0]        tolerance, spread, count_plus, expected_next;

    assign tolerance  = track_1 ? 8'(TOL_TRACK) : 8'(TOL_ACQ);
    assign spread     = count_1 - base_next + tolerance;
    assign plausible  = have_base && (spread <= 8'(2 * tolerance)) &&
                        (trusted_1 || from12_1 == base_from12);
    assign aligned    = started && plausible;
    assign count_plus = count_1 + 8'd24;

    logic signed [5:0] fraction_change;
    logic signed [7:0] first_cycles, slip, realigned, cycles;

    always_comb begin
        if (offset_1 >= 6'sd12)        first_cycles = -8'sd1;
        else if (offset_1 < -6'sd12)   first_cycles = 8'sd1;
        else                           first_cycles = 8'sd0;

        fraction_change = $signed({1'b0, base_fraction}) - $signed({1'b0, fraction_1});
        if (fraction_change > 6'sd12)       slip = 8'sd1;
        else if (fraction_change < -6'sd12) slip = -8'sd1;
        else                                slip = 8'sd0;

        realigned     = started ? base_cycles + slip : first_cycles;
        cycles        = aligned ? $signed(count_1 - expected) : realigned;
        expected_next = aligned ? expected + 8'd24 : count_plus - 8'(realigned);
    end

    // ---------------------------------------------------------------------------------------------
    // Error, held to +-255 steps
    // ---------------------------------------------------------------------------------------------

    logic signed [9:0] phase_error;

    always_comb begin
        if (cycles > 8'sd10)        phase_error = 10'sd255;
        else if (cycles < -8'sd10)  phase_error = -10'sd255;
        else begin
            phase_error = 10'sd24 * 10'(cycles) + 10'(offset_1);
            if (phase_error > 10'sd255)        phase_error = 10'sd255;
            else if (phase_error < -10'sd255)  phase_error = -10'sd255;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running       <= 1'b0;
            started       <= 1'b0;
            have_base     <= 1'b0;
            base_from12   <= 1'b0;
            base_next     <= '0;
            base_cycles   <= '0;
            base_fraction <= '0;
            expected      <= '0;
            gap           <= 2'd1;
            error         <= '0;
            valid         <= 1'b0;
        end else begin
            running <= enable;
            error   <= 10'(2 * phase_error + 10'sd1);
            valid   <= running && enable && usable_1 && aligned;
            if (!running || !enable) begin
                started       <= 1'b0;
                have_base     <= 1'b0;
                gap           <= 2'd1;
            end else if (!usable_1) begin
                expected      <= expected + 8'd24;
                base_next     <= base_next + 8'd24;
                if (gap == 2'd3) have_base <= 1'b0;
                else             gap <= gap + 2'd1;
            end else begin
                started       <= 1'b1;
                have_base     <= 1'b1;
                base_from12   <= from12_1;
                base_next     <= count_plus;
                base_cycles   <= cycles;
                base_fraction <= fraction_1;
                expected      <= expected_next;
                gap           <= 2'd1;
            end
        end
    end

endmodule
