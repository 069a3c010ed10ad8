// ---------------------------------------------------------------------------------------------
// phase_detect.sv   phase error from count and fraction, two stages
// ---------------------------------------------------------------------------------------------

// Convention: the fraction is r = decoded fraction - window (mod 24), so cnt0 steps at r = 0.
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

    logic       offset_known, cnt0_safe, learn;
    logic [7:0] offset, count, difference;

    assign cnt0_safe  = (fraction >= 5'd6) && (fraction <= 5'd18);
    assign learn      = !garbled && (((fraction >= 5'd6) && (fraction <= 5'd8)) ||
                                     ((fraction >= 5'd16) && (fraction <= 5'd18)));
    assign difference = cnt0 - cnt12;
    assign count      = cnt0_safe ? cnt0 : cnt12 + offset + 8'(fraction < 5'd6);

    logic       usable_1, from12_1, trusted_1;
    logic [7:0] count_1;
    logic [4:0] fraction_1, target_1;
    logic       track_1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset       <= '0;
            offset_known <= 1'b0;
            usable_1     <= 1'b0;
            from12_1     <= 1'b0;
            trusted_1    <= 1'b0;
            count_1      <= '0;
            fraction_1   <= '0;
            target_1     <= '0;
            track_1      <= 1'b0;
        end else begin
            if (!enable) begin
                offset_known <= 1'b0;
            end else if (learn) begin
                offset       <= difference - 8'(fraction < 5'd12);
                offset_known <= 1'b1;
            end
            usable_1   <= enable && !garbled;
            from12_1   <= !cnt0_safe;
            trusted_1  <= offset_known || learn;
            count_1    <= count;
            fraction_1 <= fraction;
            target_1   <= target;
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
    logic [7:0]        base_count, expected;
    logic signed [7:0] base_cycles;
    logic [4:0]        base_fraction;
    logic [1:0]        gap;

    logic              plausible;
    logic [7:0]        count_step;
    logic signed [9:0] deviation, tolerance;

    assign count_step = count_1 - base_count;
    assign deviation  = $signed({2'b00, count_step}) - 10'sd24 * $signed({8'd0, gap});
    assign tolerance  = track_1 ? 10'(TOL_TRACK) : 10'(TOL_ACQ);
    assign plausible  = have_base && (deviation >= -tolerance) && (deviation <= tolerance) &&
                        (trusted_1 || from12_1 == base_from12);

    logic signed [5:0] first_offset, fraction_change;
    logic signed [7:0] first_cycles, slip, cycles;

    always_comb begin
        first_offset = $signed({1'b0, fraction_1}) - $signed({1'b0, target_1});
        if (first_offset >= 6'sd12)        first_cycles = -8'sd1;
        else if (first_offset < -6'sd12)   first_cycles = 8'sd1;
        else                               first_cycles = 8'sd0;

        fraction_change = $signed({1'b0, base_fraction}) - $signed({1'b0, fraction_1});
        if (fraction_change > 6'sd12)       slip = 8'sd1;
        else if (fraction_change < -6'sd12) slip = -8'sd1;
        else                                slip = 8'sd0;

        if (!started)        cycles = first_cycles;
        else if (plausible)  cycles = $signed(count_1 - expected);
        else                 cycles = base_cycles + slip;
    end

    // ---------------------------------------------------------------------------------------------
    // Error, held to +-255 steps
    // ---------------------------------------------------------------------------------------------

    logic signed [9:0] phase_error;

    always_comb begin
        if (cycles > 8'sd10)        phase_error = 10'sd255;
        else if (cycles < -8'sd10)  phase_error = -10'sd255;
        else begin
            phase_error = 10'sd24 * 10'(cycles) + $signed({5'd0, fraction_1})
                          - $signed({5'd0, target_1});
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
            base_count    <= '0;
            base_cycles   <= '0;
            base_fraction <= '0;
            expected      <= '0;
            gap           <= 2'd1;
            error         <= '0;
            valid         <= 1'b0;
        end else begin
            running <= enable;
            error   <= 10'(2 * phase_error + 10'sd1);
            valid   <= running && enable && usable_1 && started && plausible;
            if (!running || !enable) begin
                started       <= 1'b0;
                have_base     <= 1'b0;
                gap           <= 2'd1;
            end else if (!usable_1) begin
                expected      <= expected + 8'd24;
                if (gap == 2'd3) have_base <= 1'b0;
                else             gap <= gap + 2'd1;
            end else begin
                started       <= 1'b1;
                have_base     <= 1'b1;
                base_from12   <= from12_1;
                base_count    <= count_1;
                base_cycles   <= cycles;
                base_fraction <= fraction_1;
                expected      <= count_1 - 8'(cycles) + 8'd24;
                gap           <= 2'd1;
            end
        end
    end

endmodule
