// ---------------------------------------------------------------------------------------------
// phase_detect.sv   phase error from count and fraction
// ---------------------------------------------------------------------------------------------

// Convention: the count names the last tap-0 rising edge at or before the reference edge and the
// fraction the whole T/24 steps since it, so 24*count + fraction is the DCO phase at the
// reference edge in TDC steps. The reference is a count that advances 24 DCO cycles (576 steps)
// a reference cycle, and the error is 2*(24*(count - reference) + fraction - target) + 1
// half-steps, with count - reference taken modulo 256 and the phase wrapped to -3072..3071
// steps. The sample on the inputs is the one registered at the last clock edge, and the state
// takes it at the next edge.

module phase_detect #(
    parameter int TOL_TRACK = 1,
    parameter int TOL_ACQ   = 4,
    parameter int LEARN_GAP = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               enable,
    input  logic [4:0]         fraction,
    input  logic               garbled,
    input  logic [7:0]         cnt0,
    input  logic [7:0]         cnt12,
    input  logic [4:0]         target,
    input  logic [4:0]         sel_low,
    input  logic [4:0]         sel_high,
    input  logic               track,
    output logic signed [13:0] error,
    output logic               valid
);

    logic              started, have_base, base_from12, offset_known;
    logic [7:0]        base_count, offset, expected;
    logic signed [7:0] base_cycles;
    logic [4:0]        base_fraction;
    logic [1:0]        gap;

    // ---------------------------------------------------------------------------------------------
    // Count selection
    // ---------------------------------------------------------------------------------------------

    // cnt0 is trusted for fractions sel_low..sel_high, at least T/4 from the tap-0 edge. Outside
    // that window cnt12 stands in, one behind when the reference followed the tap-0 edge. The
    // offset between the counters is learnt where both are safe (LEARN_GAP from fraction 12).
    // Until then cnt12 runs on a provisional offset, and a base taken from it is moved by the
    // correction when the offset is learnt.

    logic       use_cnt0, after_edge, learn;
    logic [7:0] learnt_offset, count, domain_fix, base, reference;

    assign use_cnt0      = (fraction >= sel_low) && (fraction <= sel_high);
    assign after_edge    = (fraction < sel_low);
    assign learn         = use_cnt0 && ((fraction <= 5'(12 - LEARN_GAP)) ||
                                        (fraction >= 5'(12 + LEARN_GAP)));
    assign learnt_offset = cnt0 - cnt12 - 8'(fraction < 5'd12);
    assign count         = use_cnt0 ? cnt0 : cnt12 + offset + 8'(after_edge);
    assign domain_fix    = (learn && base_from12) ? learnt_offset - offset : 8'd0;
    assign base          = base_count + domain_fix;
    assign reference     = expected + domain_fix;

    // ---------------------------------------------------------------------------------------------
    // Plausibility
    // ---------------------------------------------------------------------------------------------

    // Until the offset is learnt, a sample on the other counter than its base carries the
    // provisional offset's error, a whole DCO cycle or more, so it is dropped unless it teaches
    // the offset itself. A fast acquisition can step over a learning zone in one cycle.

    logic              usable, plausible, switched;
    logic [7:0]        count_step;
    logic signed [9:0] deviation, tolerance;

    assign usable     = enable && !garbled;
    assign count_step = count - base;
    assign deviation  = $signed({2'b00, count_step}) - 10'sd24 * $signed({8'd0, gap});
    assign tolerance  = track ? 10'(TOL_TRACK) : 10'(TOL_ACQ);
    assign switched   = base_from12 == use_cnt0;
    assign plausible  = have_base && (deviation >= -tolerance) && (deviation <= tolerance) &&
                        (offset_known || learn || !switched);
    assign valid      = usable && started && plausible;

    // ---------------------------------------------------------------------------------------------
    // Reference alignment
    // ---------------------------------------------------------------------------------------------

    // The first sample places the reference within half a DCO cycle of the target. A dropped
    // sample moves the reference by whole DCO cycles only, to the phase nearest the last one, so
    // the fraction keeps its meaning against the target.

    logic signed [5:0] first_offset, fraction_change;
    logic signed [7:0] first_cycles, slip, cycles;

    always_comb begin
        first_offset = $signed({1'b0, fraction}) - $signed({1'b0, target});
        if (first_offset >= 6'sd12)        first_cycles = -8'sd1;
        else if (first_offset < -6'sd12)   first_cycles = 8'sd1;
        else                               first_cycles = 8'sd0;

        fraction_change = $signed({1'b0, base_fraction}) - $signed({1'b0, fraction});
        if (fraction_change > 6'sd12)       slip = 8'sd1;
        else if (fraction_change < -6'sd12) slip = -8'sd1;
        else                                slip = 8'sd0;

        if (!started)        cycles = first_cycles;
        else if (plausible)  cycles = $signed(count - reference);
        else                 cycles = base_cycles + slip;
    end

    // ---------------------------------------------------------------------------------------------
    // Error
    // ---------------------------------------------------------------------------------------------

    logic signed [13:0] phase_error;

    always_comb begin
        phase_error = 14'sd24 * 14'(cycles) + $signed({9'd0, fraction}) - $signed({9'd0, target});
        if (phase_error < -14'sd3072) phase_error = phase_error + 14'sd6144;
        error = 2 * phase_error + 14'sd1;
    end

    // ---------------------------------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started       <= 1'b0;
            have_base     <= 1'b0;
            base_from12   <= 1'b0;
            offset_known  <= 1'b0;
            base_count    <= '0;
            base_cycles   <= '0;
            base_fraction <= '0;
            expected      <= '0;
            gap           <= 2'd1;
            offset        <= '0;
        end else if (!enable) begin
            started       <= 1'b0;
            have_base     <= 1'b0;
            offset_known  <= 1'b0;
            gap           <= 2'd1;
            offset        <= '0;
        end else if (garbled) begin
            expected      <= expected + 8'd24;
            if (gap == 2'd3) have_base <= 1'b0;
            else             gap <= gap + 2'd1;
        end else begin
            started       <= 1'b1;
            have_base     <= 1'b1;
            base_from12   <= !use_cnt0;
            base_count    <= count;
            base_cycles   <= cycles;
            base_fraction <= fraction;
            expected      <= count - 8'(cycles) + 8'd24;
            gap           <= 2'd1;
            if (learn) begin
                offset    <= learnt_offset;
                offset_known <= 1'b1;
            end
        end
    end

endmodule
