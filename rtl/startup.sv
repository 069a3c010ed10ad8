// ---------------------------------------------------------------------------------------------
// startup.sv   start-up sequencer and calibration
// ---------------------------------------------------------------------------------------------

// Phase unit: a sample's phase is 24*count + r TDC steps, r = fraction - window (mod 24). cnt0
// steps at r = 0 and is read for r 6..18; elsewhere cnt12 + D + (r < 6) stands in, with D learnt
// where both counters are safe. A measurement sums the phase advance of every good sample over
// a span of reference cycles and returns its deviation from 576 steps a cycle.

module startup #(
    parameter int WAIT_CYCLES      = 4,
    parameter int SEARCH_CYCLES    = 8,
    parameter int NORM_CYCLES      = 32,
    parameter int WINDOW_CYCLES    = 16,
    parameter int DIRECTION_CYCLES = 16,
    parameter int NORM_K           = 5407,
    parameter int FAIL_DEVIATION   = 32
) (
    input  logic              clk,
    input  logic              rst_n,

    input  logic              run,
    input  logic              cfg_track,
    input  logic              cfg_code_override,
    input  logic              cfg_norm_override,
    input  logic              cfg_window_restore,
    input  logic              cfg_mirror,
    input  logic [4:0]        cfg_coarse,
    input  logic [7:0]        cfg_fine,
    input  logic [6:0]        cfg_norm,
    input  logic [4:0]        cfg_window,
    input  logic [7:0]        cfg_step,
    input  logic [7:0]        cfg_settle,

    input  logic [4:0]        fraction,
    input  logic              garbled,
    input  logic [7:0]        cnt0,
    input  logic [7:0]        cnt12,

    input  logic              research,
    input  logic              coarse_load,
    input  logic [4:0]        coarse_held,
    input  logic              recentre_up,
    input  logic              recentre_down,

    output logic              mirror,
    output logic [4:0]        window,
    output logic [4:0]        coarse,
    output logic              fine_hold,
    output logic [7:0]        fine_value,
    output logic              loop_on,
    output logic [6:0]        norm,
    output logic [7:0]        step,
    output logic              band_fail,
    output logic [3:0]        state
);

    localparam logic [3:0] IDLE      = 4'd0,
                           SETTLE    = 4'd1,
                           WINDOW    = 4'd2,
                           SCORE     = 4'd3,
                           DIRECTION = 4'd4,
                           SEARCH    = 4'd5,
                           NORMALISE = 4'd6,
                           DIVIDE    = 4'd7,
                           LOOP      = 4'd8,
                           FAIL      = 4'd9;

    // ---------------------------------------------------------------------------------------------
    // Functions
    // ---------------------------------------------------------------------------------------------

    function automatic logic [4:0] modulo24(input logic signed [6:0] x);
        logic signed [6:0] y;
        y = x;
        if (y < 0)        y = y + 7'sd24;
        if (y >= 7'sd24)  y = y - 7'sd24;
        return 5'(y);
    endfunction

    function automatic logic [4:0] popcount(input logic [23:0] x);
        logic [4:0] total;
        total = '0;
        for (int j = 0; j < 24; j++) total = total + 5'(x[j]);
        return total;
    endfunction

    function automatic logic [23:0] run_mask(input logic [4:0] start);
        logic [47:0] doubled;
        doubled = {24'd0, 24'h000FFF} << start;
        return doubled[23:0] | doubled[47:24];
    endfunction

    // Phase difference folded to 0..6143
    function automatic logic [12:0] advance(input logic [12:0] now, input logic [12:0] earlier);
        logic signed [14:0] difference;
        difference = $signed({2'b00, now}) - $signed({2'b00, earlier});
        if (difference < 0) difference = difference + 15'sd6144;
        return 13'(difference);
    endfunction

    // Phase difference folded to -3072..3071
    function automatic logic signed [13:0] folded(input logic [12:0] now, input logic [12:0] earlier);
        logic signed [14:0] difference;
        difference = $signed({2'b00, now}) - $signed({2'b00, earlier});
        if (difference < -15'sd3072)      difference = difference + 15'sd6144;
        else if (difference >= 15'sd3072) difference = difference - 15'sd6144;
        return 14'(difference);
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Sample phase
    // ---------------------------------------------------------------------------------------------

    logic [4:0]  r;
    logic        cnt0_safe, both_safe, phase_ok, good;
    logic [7:0]  offset, count;
    logic        offset_known;
    logic [12:0] phase;

    assign r         = modulo24($signed({2'b00, fraction}) - $signed({2'b00, window}));
    assign cnt0_safe = (r >= 5'd6) && (r <= 5'd18);
    assign both_safe = ((r >= 5'd4) && (r <= 5'd8)) || ((r >= 5'd16) && (r <= 5'd20));
    assign count     = cnt0_safe ? cnt0 : cnt12 + offset + 8'(r < 5'd6);
    assign phase_ok  = cnt0_safe || offset_known;
    assign good      = !garbled && phase_ok;
    assign phase     = 13'(count) * 13'd24 + 13'(r);

    // ---------------------------------------------------------------------------------------------
    // Sequencer state
    // ---------------------------------------------------------------------------------------------

    logic [7:0]         settle_count;
    logic [5:0]         cycle;
    logic               measuring, have_previous;
    logic [5:0]         span;
    logic [12:0]        previous;
    logic signed [17:0] deviation;
    logic               direction_done, searched;
    logic [7:0]         base;

    // window table
    logic [23:0]        seen, other;
    logic [7:0]         reference_difference;
    logic               reference_low, reference_known;
    logic [4:0]         candidate, best, best_score;

    // direction hypotheses, 0 forward and 1 backward
    logic [7:0]         hypothesis_offset   [2];
    logic               hypothesis_known    [2];
    logic [12:0]        hypothesis_previous [2];
    logic signed [13:0] hypothesis_advance  [2];
    logic [1:0]         hypothesis_history  [2];
    logic [4:0]         hypothesis_jumps    [2];

    // band search
    logic [2:0]         bit_index;
    logic [4:0]         code, trial, rejected;
    logic               kept_any, sixth;
    logic signed [17:0] deviation_high, deviation_low;
    logic [1:0]         sixth_kind;

    // normalisation and division
    logic               second_half;
    logic signed [17:0] deviation_64;
    logic [17:0]        numerator;
    logic [11:0]        denominator;
    logic [7:0]         quotient;
    logic [3:0]         divide_step;
    logic               divide_norm;
    logic [11:0]        slope;
    logic [7:0]         coarse_step;

    // ---------------------------------------------------------------------------------------------
    // Window scoring, four candidates a cycle
    // ---------------------------------------------------------------------------------------------

    logic [23:0] high;
    logic [4:0]  scores [4];
    logic [4:0]  round_best, round_score;

    always_comb begin
        high = reference_low ? other : ~other;
        round_best  = best;
        round_score = best_score;
        for (int k = 0; k < 4; k++) begin
            scores[k] = popcount(seen & ~(high ^ run_mask(candidate + 5'(k))));
            if (scores[k] > round_score) begin
                round_score = scores[k];
                round_best  = candidate + 5'(k);
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Direction hypotheses
    // ---------------------------------------------------------------------------------------------

    // Forward, the fraction runs with the phase and r = fraction - window. Backward (read without
    // the mirror) it runs against it and r = window + 11 - fraction. Each hypothesis forms the
    // phase as a measurement does, with its own counter offset, so a window a step or two off
    // costs nothing. The true one advances evenly; the other jumps by many steps.

    logic [4:0]         hypothesis_r       [2];
    logic               hypothesis_ok      [2];
    logic               hypothesis_learn   [2];
    logic [12:0]        hypothesis_phase   [2];
    logic signed [13:0] hypothesis_now     [2];
    logic signed [13:0] hypothesis_bend    [2];

    always_comb begin
        hypothesis_r[0] = modulo24($signed({2'b00, fraction}) - $signed({2'b00, window}));
        hypothesis_r[1] = modulo24($signed({2'b00, window}) + 7'sd11 - $signed({2'b00, fraction}));
        for (int h = 0; h < 2; h++) begin
            logic       safe;
            logic [7:0] chosen;
            safe   = (hypothesis_r[h] >= 5'd6) && (hypothesis_r[h] <= 5'd18);
            chosen = safe ? cnt0 : cnt12 + hypothesis_offset[h] + 8'(hypothesis_r[h] < 5'd6);
            hypothesis_learn[h] = !garbled &&
                                  (((hypothesis_r[h] >= 5'd4) && (hypothesis_r[h] <= 5'd8)) ||
                                   ((hypothesis_r[h] >= 5'd16) && (hypothesis_r[h] <= 5'd20)));
            hypothesis_ok[h]    = !garbled && (safe || hypothesis_known[h]);
            hypothesis_phase[h] = 13'(chosen) * 13'd24 + 13'(hypothesis_r[h]);
            hypothesis_now[h]   = folded(hypothesis_phase[h], hypothesis_previous[h]);
            hypothesis_bend[h]  = hypothesis_now[h] - hypothesis_advance[h];
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Codes for the next measurement
    // ---------------------------------------------------------------------------------------------

    // The fine code moves away from the centre by 64 and then 128 LSB, so the fraction sweeps
    // even where the oscillator sits at a multiple of fref/24 from the target.

    function automatic logic [7:0] dithered(input logic [7:0] centre, input logic far);
        logic [7:0] offset_value;
        offset_value = far ? 8'd128 : 8'd64;
        return centre[7] ? centre - offset_value : centre + offset_value;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Sequencer
    // ---------------------------------------------------------------------------------------------

    logic        measure_done;
    logic [5:0]  measure_cycles;

    assign measure_cycles = (state == NORMALISE) ? 6'(NORM_CYCLES) : 6'(SEARCH_CYCLES);
    assign measure_done   = measuring && have_previous && good && (span + 6'd1 >= measure_cycles);

    logic signed [17:0] deviation_next;

    assign deviation_next = deviation + 18'(advance(phase, previous)) - 18'sd576;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state                <= IDLE;
            settle_count         <= '0;
            cycle                <= '0;
            measuring            <= 1'b0;
            have_previous        <= 1'b0;
            span                 <= '0;
            previous             <= '0;
            deviation            <= '0;
            direction_done       <= 1'b0;
            searched             <= 1'b0;
            base                 <= 8'd128;
            seen                 <= '0;
            other                <= '0;
            reference_difference <= '0;
            reference_low        <= 1'b0;
            reference_known      <= 1'b0;
            candidate            <= '0;
            best                 <= '0;
            best_score           <= '0;
            for (int h = 0; h < 2; h++) begin
                hypothesis_offset[h]   <= '0;
                hypothesis_known[h]    <= 1'b0;
                hypothesis_previous[h] <= '0;
                hypothesis_advance[h]  <= '0;
                hypothesis_history[h]  <= '0;
                hypothesis_jumps[h]    <= '0;
            end
            bit_index            <= '0;
            code                 <= '0;
            trial                <= '0;
            rejected             <= '1;
            kept_any             <= 1'b0;
            sixth                <= 1'b0;
            sixth_kind           <= '0;
            deviation_high       <= '0;
            deviation_low        <= '0;
            second_half          <= 1'b0;
            deviation_64         <= '0;
            numerator            <= '0;
            denominator          <= '0;
            quotient             <= '0;
            divide_step          <= '0;
            divide_norm          <= 1'b0;
            slope                <= '0;
            coarse_step          <= 8'd136;
            offset               <= '0;
            offset_known         <= 1'b0;
            mirror               <= 1'b0;
            window               <= '0;
            coarse               <= 5'd16;
            fine_hold            <= 1'b1;
            fine_value           <= 8'd128;
            loop_on              <= 1'b0;
            norm                 <= 7'd44;
            step                 <= 8'd136;
            band_fail            <= 1'b0;
        end else begin
            if (settle_count != 8'hFF) settle_count <= settle_count + 8'd1;

            // counter offset, wherever both counters are safe
            if (!garbled && both_safe) begin
                offset       <= cnt0 - cnt12 - 8'(r < 5'd12);
                offset_known <= 1'b1;
            end

            // measurement span
            if (measuring) begin
                if (!have_previous) begin
                    if (good) begin
                        have_previous <= 1'b1;
                        previous      <= phase;
                        span          <= '0;
                        deviation     <= '0;
                    end
                end else begin
                    span <= span + 6'd1;
                    if (good) begin
                        previous  <= phase;
                        deviation <= deviation + 18'(advance(phase, previous)) - 18'sd576;
                    end else begin
                        deviation <= deviation - 18'sd576;
                    end
                end
            end

            if (!run && state != IDLE) begin
                state     <= IDLE;
                fine_hold <= 1'b1;
                loop_on   <= 1'b0;
            end else begin
                case (state)

                    IDLE: begin
                        band_fail <= 1'b0;
                        if (run) begin
                            state          <= SETTLE;
                            direction_done <= 1'b0;
                            searched       <= 1'b0;
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Bias settle, counted from reset release
                    // -------------------------------------------------------------------------

                    SETTLE: begin
                        if (settle_count >= cfg_settle) begin
                            coarse     <= cfg_code_override ? cfg_coarse : 5'd16;
                            base       <= cfg_code_override ? cfg_fine : 8'd128;
                            fine_value <= cfg_code_override ? cfg_fine : 8'd128;
                            fine_hold  <= 1'b1;
                            mirror     <= cfg_mirror;
                            norm       <= cfg_norm_override ? cfg_norm : 7'd44;
                            step       <= cfg_step;
                            if (cfg_window_restore) begin
                                window       <= cfg_window;
                                offset_known <= 1'b0;
                                state        <= !cfg_code_override ? SEARCH
                                              : (cfg_norm_override ? LOOP : NORMALISE);
                                measuring     <= 1'b0;
                                cycle         <= '0;
                                bit_index     <= 3'd4;
                                code          <= '0;
                                kept_any      <= 1'b0;
                                sixth         <= 1'b0;
                                rejected      <= '1;
                                second_half   <= 1'b0;
                            end else begin
                                state <= WINDOW;
                                cycle <= '0;
                                seen  <= '0;
                                reference_known <= 1'b0;
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Count windows: where cnt0 - cnt12 steps as the fraction sweeps
                    // -------------------------------------------------------------------------

                    WINDOW: begin
                        fine_value <= dithered(base, cycle >= 6'(WINDOW_CYCLES / 2));
                        cycle      <= cycle + 6'd1;
                        if (!garbled) begin
                            if (!reference_known && seen == '0) begin
                                reference_difference <= cnt0 - cnt12;
                                seen[fraction]       <= 1'b1;
                                other[fraction]      <= 1'b0;
                            end else if (cnt0 - cnt12 == reference_difference) begin
                                seen[fraction]       <= 1'b1;
                                other[fraction]      <= 1'b0;
                            end else if (cnt0 - cnt12 == reference_difference + 8'd1) begin
                                seen[fraction]       <= 1'b1;
                                other[fraction]      <= 1'b1;
                                reference_low        <= 1'b1;
                                reference_known      <= 1'b1;
                            end else if (cnt0 - cnt12 == reference_difference - 8'd1) begin
                                seen[fraction]       <= 1'b1;
                                other[fraction]      <= 1'b1;
                                reference_low        <= 1'b0;
                                reference_known      <= 1'b1;
                            end
                        end
                        if (cycle == 6'(WINDOW_CYCLES - 1)) begin
                            state      <= SCORE;
                            candidate  <= '0;
                            best_score <= '0;
                            best       <= '0;
                        end
                    end

                    SCORE: begin
                        fine_value <= base;
                        best       <= round_best;
                        best_score <= round_score;
                        candidate  <= candidate + 5'd4;
                        if (candidate == 5'd20) begin
                            cycle <= '0;
                            if (!reference_known) begin
                                state <= WINDOW;
                                seen  <= '0;
                                base  <= base + 8'd24;
                            end else begin
                                window       <= round_best;
                                offset_known <= 1'b0;
                                if (!cfg_code_override && !direction_done) begin
                                    state        <= DIRECTION;
                                    for (int h = 0; h < 2; h++) begin
                                        hypothesis_known[h]   <= 1'b0;
                                        hypothesis_history[h] <= '0;
                                        hypothesis_jumps[h]   <= '0;
                                    end
                                end else begin
                                    state         <= cfg_code_override
                                                   ? (cfg_norm_override ? LOOP : NORMALISE)
                                                   : SEARCH;
                                    measuring     <= 1'b0;
                                    bit_index     <= 3'd4;
                                    code          <= '0;
                                    kept_any      <= 1'b0;
                                    sixth         <= 1'b0;
                                    rejected      <= '1;
                                    second_half   <= 1'b0;
                                    cycle         <= '0;
                                end
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Direction: which reading of the fraction keeps the phase smooth
                    // -------------------------------------------------------------------------

                    DIRECTION: begin
                        fine_value <= dithered(base, cycle >= 6'(DIRECTION_CYCLES / 2));
                        cycle      <= cycle + 6'd1;
                        for (int h = 0; h < 2; h++) begin
                            if (hypothesis_learn[h]) begin
                                hypothesis_offset[h] <= cnt0 - cnt12 - 8'(hypothesis_r[h] < 5'd12);
                                hypothesis_known[h]  <= 1'b1;
                            end
                            if (hypothesis_ok[h]) begin
                                hypothesis_previous[h] <= hypothesis_phase[h];
                                hypothesis_advance[h]  <= hypothesis_now[h];
                                hypothesis_history[h]  <= {hypothesis_history[h][0], 1'b1};
                                if (hypothesis_history[h] == 2'b11 &&
                                    (hypothesis_bend[h] > 14'sd4 || hypothesis_bend[h] < -14'sd4) &&
                                    hypothesis_jumps[h] != 5'd31)
                                    hypothesis_jumps[h] <= hypothesis_jumps[h] + 5'd1;
                            end else begin
                                hypothesis_history[h] <= '0;
                            end
                        end
                        if (cycle == 6'(DIRECTION_CYCLES - 1)) begin
                            direction_done <= 1'b1;
                            cycle          <= '0;
                            fine_value     <= base;
                            if (hypothesis_jumps[1] < hypothesis_jumps[0]) begin
                                mirror <= !mirror;
                                state  <= WINDOW;
                                seen   <= '0;
                                reference_known <= 1'b0;
                            end else begin
                                state       <= SEARCH;
                                measuring   <= 1'b0;
                                bit_index   <= 3'd4;
                                code        <= '0;
                                kept_any    <= 1'b0;
                                sixth       <= 1'b0;
                                rejected    <= '1;
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Band search: five binary steps, then the missing neighbour
                    // -------------------------------------------------------------------------

                    SEARCH: begin
                        fine_value <= 8'd128;
                        if (!measuring && cycle == '0) begin
                            // choose the code to measure
                            if (!sixth) begin
                                trial  <= code | (5'd1 << bit_index);
                                coarse <= code | (5'd1 << bit_index);
                            end else if (sixth_kind == 2'd1) begin
                                coarse <= code;
                            end else begin
                                coarse <= code + 5'd1;
                            end
                            cycle <= 6'd1;
                        end else if (!measuring) begin
                            cycle <= cycle + 6'd1;
                            if (cycle == 6'(WAIT_CYCLES)) begin
                                measuring     <= 1'b1;
                                have_previous <= 1'b0;
                            end
                        end else if (measure_done) begin
                            measuring <= 1'b0;
                            cycle     <= '0;
                            if (!sixth) begin
                                if (deviation_next > 0) begin
                                    code           <= trial;
                                    kept_any       <= 1'b1;
                                    deviation_high <= deviation_next;
                                end else begin
                                    rejected       <= trial;
                                    deviation_low  <= deviation_next;
                                end
                                if (bit_index == 3'd0) begin
                                    sixth <= 1'b1;
                                    // the neighbour pair: code and code + 1
                                    if (deviation_next > 0) begin
                                        // trial kept: code + 1 still to measure
                                        sixth_kind <= (trial == 5'd31) ? 2'd0 : 2'd2;
                                    end else begin
                                        sixth_kind <= kept_any ? 2'd0 : 2'd1;
                                    end
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                end
                            end else begin
                                if (sixth_kind == 2'd1) deviation_high <= deviation_next;
                                else                    deviation_low  <= deviation_next;
                                sixth_kind <= 2'd0;
                            end
                        end
                        if (sixth && sixth_kind == 2'd0 && !measuring) begin
                            // nearer of code and code + 1
                            searched <= 1'b1;
                            if (code == 5'd31 || (!kept_any && deviation_high <= 0)) begin
                                coarse <= code;
                                if ((deviation_high < 0 ? -deviation_high : deviation_high)
                                        > 18'sd0 + 18'(FAIL_DEVIATION)) begin
                                    state     <= FAIL;
                                    band_fail <= 1'b1;
                                end else begin
                                    state <= cfg_norm_override ? LOOP : NORMALISE;
                                end
                                slope <= '0;
                            end else begin
                                coarse <= (deviation_high < -deviation_low) ? code : code + 5'd1;
                                slope  <= 12'(deviation_high - deviation_low);
                                if (((deviation_high < -deviation_low) ? deviation_high : -deviation_low)
                                        > 18'sd0 + 18'(FAIL_DEVIATION)) begin
                                    state     <= FAIL;
                                    band_fail <= 1'b1;
                                end else begin
                                    state <= cfg_norm_override ? LOOP : NORMALISE;
                                end
                            end
                            cycle       <= '0;
                            second_half <= 1'b0;
                            fine_value  <= 8'd128;
                            base        <= 8'd128;
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Gain normalisation: fine 64 against fine 192
                    // -------------------------------------------------------------------------

                    NORMALISE: begin
                        fine_value <= second_half ? 8'd192 : 8'd64;
                        if (!measuring) begin
                            cycle <= cycle + 6'd1;
                            if (cycle == 6'(WAIT_CYCLES)) begin
                                measuring     <= 1'b1;
                                have_previous <= 1'b0;
                            end
                        end else if (measure_done) begin
                            measuring <= 1'b0;
                            cycle     <= '0;
                            if (!second_half) begin
                                second_half  <= 1'b1;
                                deviation_64 <= deviation_next;
                            end else begin
                                state       <= DIVIDE;
                                divide_norm <= 1'b1;
                                divide_step <= '0;
                                quotient    <= '0;
                                // norm = NORM_K / (deviation at 64 - deviation at 192), rounded
                                denominator <= 12'(deviation_64 - deviation_next);
                                numerator   <= 18'(NORM_K) + 18'((deviation_64 - deviation_next) >>> 1);
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Restoring division, eight quotient bits
                    // -------------------------------------------------------------------------

                    DIVIDE: begin
                        fine_value <= base;
                        if (divide_step == 4'd0 && (denominator == '0 || denominator[11])) begin
                            // no tuning slope: the fine bank does not move the oscillator
                            state     <= FAIL;
                            band_fail <= 1'b1;
                        end else if (divide_step == 4'd0 &&
                                     {2'b00, numerator} >= {denominator, 8'd0}) begin
                            quotient    <= 8'd255;
                            divide_step <= 4'd8;
                        end else if (divide_step < 4'd8) begin
                            if (numerator >= (18'(denominator) << (3'd7 - 3'(divide_step)))) begin
                                numerator <= numerator - (18'(denominator) << (3'd7 - 3'(divide_step)));
                                quotient  <= quotient | (8'd1 << (3'd7 - 3'(divide_step)));
                            end
                            divide_step <= divide_step + 4'd1;
                        end else begin
                            if (divide_norm) begin
                                if (!cfg_norm_override)
                                    norm <= (quotient == 8'd0) ? 7'd1
                                          : (quotient > 8'd127) ? 7'd127 : 7'(quotient);
                                divide_norm <= 1'b0;
                                divide_step <= '0;
                                quotient    <= '0;
                                numerator   <= ((slope > 12'd511) ? 18'(511 << 9)
                                                                  : {slope[8:0], 9'd0})
                                               + 18'(denominator >> 1);
                                if (!searched) begin
                                    state      <= LOOP;
                                    fine_value <= base;
                                end
                            end else begin
                                if (quotient != 8'd0) step <= quotient;
                                state      <= LOOP;
                                fine_value <= base;
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Closed loop: acquisition, then track, under the lock monitor
                    // -------------------------------------------------------------------------

                    LOOP: begin
                        if (!loop_on) begin
                            fine_hold <= 1'b0;
                            loop_on   <= 1'b1;
                        end
                        if (coarse_load)
                            coarse <= coarse_held;
                        else if (recentre_up && coarse != 5'd31)
                            coarse <= coarse + 5'd1;
                        else if (recentre_down && coarse != 5'd0)
                            coarse <= coarse - 5'd1;
                        if (research) begin
                            state      <= SEARCH;
                            fine_hold  <= 1'b1;
                            loop_on    <= 1'b0;
                            fine_value <= 8'd128;
                            measuring  <= 1'b0;
                            cycle      <= '0;
                            bit_index  <= 3'd4;
                            code       <= '0;
                            kept_any   <= 1'b0;
                            sixth      <= 1'b0;
                            rejected   <= '1;
                        end
                    end

                    FAIL: begin
                        fine_value <= 8'd128;
                        fine_hold  <= 1'b1;
                        loop_on    <= 1'b0;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
