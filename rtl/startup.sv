// ---------------------------------------------------------------------------------------------
// startup.sv   start-up sequencer and calibration
// ---------------------------------------------------------------------------------------------

// Phase unit: a sample's phase is 24*count + r TDC steps, r = fraction - window (mod 24). cnt0
// steps at r = 0 and is read for r 6 to 18; elsewhere cnt12 + D + (r < 6) stands in, with D
// learnt where both counters are safe. A measurement sums the phase advance of every good sample
// over a span of reference cycles and returns its deviation from 576 steps a cycle. Rotation,
// phase and advance each take one register stage, so the advance of a sample is ready three
// edges after it reaches this block; WAIT_CYCLES covers that and the bank's settling.

module startup #(
    parameter int WAIT_CYCLES      = 7,
    parameter int SEARCH_CYCLES    = 8,
    parameter int NORM_CYCLES      = 32,
    parameter int WINDOW_CYCLES    = 16,
    parameter int NORM_K           = 5038,
    parameter int FAIL_DEVIATION   = 32
) (
    input  logic              clk,
    input  logic              rst_n,

    input  logic              run,
    input  logic              cfg_code_override,
    input  logic              cfg_norm_override,
    input  logic              cfg_window_restore,
    input  logic              cfg_mirror,
    input  logic [4:0]        cfg_coarse,
    input  logic [7:0]        cfg_fine,
    input  logic [4:0]        idle_coarse,
    input  logic [7:0]        idle_fine,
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

    // The fine code moves away from the centre by 64 and then 128 LSB, so the fraction sweeps
    // even where the oscillator sits at a multiple of fref/24 from the target.
    function automatic logic [7:0] dithered(input logic [7:0] centre, input logic far);
        logic [7:0] offset_value;
        offset_value = far ? 8'd128 : 8'd64;
        return centre[7] ? centre - offset_value : centre + offset_value;
    endfunction

    // ---------------------------------------------------------------------------------------------
    // Sample stages: rotation, phase, advance
    // ---------------------------------------------------------------------------------------------

    // A new window blanks the phase stages for three edges, so that no phase mixes two windows.

    logic [4:0]  fraction_p, r_p;
    logic        garbled_p;
    logic [7:0]  cnt0_p, cnt12_p, difference_p;
    logic [4:0]  window_seen;
    logic [1:0]  blank;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fraction_p   <= '0;
            r_p          <= '0;
            garbled_p    <= 1'b1;
            cnt0_p       <= '0;
            cnt12_p      <= '0;
            difference_p <= '0;
            window_seen  <= '0;
            blank        <= 2'd3;
        end else begin
            fraction_p   <= fraction;
            r_p          <= modulo24($signed({2'b00, fraction}) - $signed({2'b00, window}));
            garbled_p    <= garbled;
            cnt0_p       <= cnt0;
            cnt12_p      <= cnt12;
            difference_p <= cnt0 - cnt12;
            window_seen  <= window;
            if (window != window_seen) blank <= 2'd3;
            else if (blank != 2'd0)    blank <= blank - 2'd1;
        end
    end

    logic       cnt0_safe, both_safe, offset_known, good_p;
    logic [7:0] offset, count_p;

    assign cnt0_safe = (r_p >= 5'd6) && (r_p <= 5'd18);
    assign both_safe = ((r_p >= 5'd4) && (r_p <= 5'd8)) || ((r_p >= 5'd16) && (r_p <= 5'd20));
    assign count_p   = cnt0_safe ? cnt0_p : cnt12_p + offset + 8'(r_p < 5'd6);
    assign good_p    = !garbled_p && (cnt0_safe || offset_known) && (blank == 2'd0);

    logic [12:0] phase_q, previous;
    logic        good_q, have_previous;
    logic [12:0] advance_r;
    logic        advance_ok;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset        <= '0;
            offset_known  <= 1'b0;
            phase_q       <= '0;
            good_q        <= 1'b0;
            previous      <= '0;
            have_previous <= 1'b0;
            advance_r     <= '0;
            advance_ok    <= 1'b0;
        end else begin
            if (blank != 2'd0) begin
                offset_known <= 1'b0;
            end else if (!garbled_p && both_safe) begin
                offset       <= difference_p - 8'(r_p < 5'd12);
                offset_known <= 1'b1;
            end

            phase_q <= 13'(count_p) * 13'd24 + 13'(r_p);
            good_q  <= good_p;

            advance_r  <= advance(phase_q, previous);
            advance_ok <= good_q && have_previous && (blank == 2'd0);
            if (blank != 2'd0) begin
                have_previous <= 1'b0;
            end else if (good_q) begin
                previous      <= phase_q;
                have_previous <= 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Window table
    // ---------------------------------------------------------------------------------------------

    // Each sample marks whether cnt0 - cnt12 at its fraction is the first value seen or one
    // count away from it. The run of 12 highs that fits the marks best gives the boundary.

    logic        table_clear, table_on;
    logic [23:0] seen, other;
    logic [7:0]  reference_difference, reference_plus, reference_minus;
    logic        reference_set, reference_low, reference_known;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen                 <= '0;
            other                <= '0;
            reference_difference <= '0;
            reference_plus       <= '0;
            reference_minus      <= '0;
            reference_set        <= 1'b0;
            reference_low        <= 1'b0;
            reference_known      <= 1'b0;
        end else if (table_clear) begin
            seen            <= '0;
            reference_set   <= 1'b0;
            reference_known <= 1'b0;
        end else if (table_on && !garbled_p) begin
            if (!reference_set) begin
                reference_difference <= difference_p;
                reference_plus       <= difference_p + 8'd1;
                reference_minus      <= difference_p - 8'd1;
                reference_set        <= 1'b1;
                seen[fraction_p]     <= 1'b1;
                other[fraction_p]    <= 1'b0;
            end else if (difference_p == reference_difference) begin
                seen[fraction_p]     <= 1'b1;
                other[fraction_p]    <= 1'b0;
            end else if (difference_p == reference_plus) begin
                seen[fraction_p]     <= 1'b1;
                other[fraction_p]    <= 1'b1;
                reference_low        <= 1'b1;
                reference_known      <= 1'b1;
            end else if (difference_p == reference_minus) begin
                seen[fraction_p]     <= 1'b1;
                other[fraction_p]    <= 1'b1;
                reference_low        <= 1'b0;
                reference_known      <= 1'b1;
            end
        end
    end

    // Scores of four candidates a cycle are registered, the better of each pair is registered
    // the next cycle, and the better of the two is compared with the best the cycle after.

    logic [23:0] high;
    logic [4:0]  candidate, scored, best, best_score;
    logic [4:0]  scores [4];
    logic [4:0]  pair_score [2], pair_index [2];
    logic [1:0]  scores_valid;
    logic [4:0]  round_best, round_score;

    assign high = reference_low ? other : ~other;

    always_comb begin
        round_best  = best;
        round_score = best_score;
        if (pair_score[0] > round_score || pair_score[1] > round_score) begin
            if (pair_score[1] > pair_score[0]) begin
                round_score = pair_score[1];
                round_best  = pair_index[1];
            end else begin
                round_score = pair_score[0];
                round_best  = pair_index[0];
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 2; k++) begin
                pair_score[k] <= '0;
                pair_index[k] <= '0;
            end
        end else begin
            for (int k = 0; k < 2; k++) begin
                if (scores[2*k+1] > scores[2*k]) begin
                    pair_score[k] <= scores[2*k+1];
                    pair_index[k] <= scored + 5'(2*k+1);
                end else begin
                    pair_score[k] <= scores[2*k];
                    pair_index[k] <= scored + 5'(2*k);
                end
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Fraction advance
    // ---------------------------------------------------------------------------------------------

    // Near the target the fraction moves by less than half a period a cycle, so the wrapped
    // change of the fraction alone gives the phase advance, with the sign of the rotation.
    // Normalisation sums it at fine 64 and 192: a forward reading falls as the fine code rises.
    // It is delayed to line up with the advance.

    logic signed [5:0] turn_p, turn_q, turn_r;

    function automatic logic signed [5:0] wrapped(input logic [4:0] now, input logic [4:0] earlier);
        logic signed [5:0] difference;
        difference = $signed({1'b0, now}) - $signed({1'b0, earlier});
        if (difference >= 6'sd12)       difference = difference - 6'sd24;
        else if (difference < -6'sd12)  difference = difference + 6'sd24;
        return difference;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            turn_p <= '0;
            turn_q <= '0;
            turn_r <= '0;
        end else begin
            turn_p <= (garbled || garbled_p) ? 6'sd0 : wrapped(fraction, fraction_p);
            turn_q <= turn_p;
            turn_r <= turn_q;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Sequencer state
    // ---------------------------------------------------------------------------------------------

    logic [7:0]         settle_count;
    logic [5:0]         cycle;
    logic               measuring, started;
    logic [5:0]         span;
    logic signed [17:0] deviation, deviation_next;
    logic               searched, window_then_divide;
    logic signed [10:0] turn_sum, turn_64, turn_difference;
    logic [7:0]         base;

    // band search
    logic [2:0]         bit_index;
    logic [4:0]         code, trial;
    logic               kept_any, sixth;
    logic [1:0]         sixth_kind;
    logic signed [17:0] deviation_high, deviation_low;

    // normalisation and division
    logic               second_half;
    logic [19:0]        numerator, divisor;
    logic [11:0]        denominator;
    logic [8:0]         quotient;
    logic [3:0]         divide_step;
    logic               divide_norm;
    logic [11:0]        slope;

    logic               measure_done;
    logic [5:0]         measure_cycles;

    assign measure_cycles = (state == NORMALISE) ? 6'(NORM_CYCLES) : 6'(SEARCH_CYCLES);
    assign measure_done   = measuring && started && advance_ok && (span + 6'd1 >= measure_cycles);
    assign deviation_next  = deviation + 18'(advance_r) - 18'sd576;
    assign turn_difference = turn_64 - (turn_sum + 11'(turn_r));

    assign table_on = (state == WINDOW);

    // the pair kept by band search and its error, for the fail check
    logic [4:0]         nearer;
    logic signed [17:0] nearer_error, high_magnitude;
    logic               pair_high;

    assign pair_high      = deviation_high < -deviation_low;
    assign nearer         = pair_high ? code : code + 5'd1;
    assign nearer_error   = pair_high ? deviation_high : -deviation_low;
    assign high_magnitude = (deviation_high < 0) ? -deviation_high : deviation_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= IDLE;
            settle_count     <= '0;
            cycle            <= '0;
            measuring        <= 1'b0;
            started          <= 1'b0;
            span             <= '0;
            deviation        <= '0;
            searched         <= 1'b0;
            window_then_divide <= 1'b0;
            turn_sum         <= '0;
            turn_64          <= '0;
            base             <= 8'd128;
            table_clear      <= 1'b1;
            candidate        <= '0;
            scored           <= '0;
            scores_valid     <= 2'b00;
            best             <= '0;
            best_score       <= '0;
            for (int k = 0; k < 4; k++) scores[k] <= '0;
            bit_index        <= '0;
            code             <= '0;
            trial            <= '0;
            kept_any         <= 1'b0;
            sixth            <= 1'b0;
            sixth_kind       <= '0;
            deviation_high   <= '0;
            deviation_low    <= '0;
            second_half      <= 1'b0;
            numerator        <= '0;
            divisor          <= '0;
            denominator      <= '0;
            quotient         <= '0;
            divide_step      <= '0;
            divide_norm      <= 1'b0;
            slope            <= '0;
            mirror           <= 1'b0;
            window           <= '0;
            coarse           <= 5'd16;
            fine_hold        <= 1'b1;
            fine_value       <= 8'd128;
            loop_on          <= 1'b0;
            norm             <= 7'd41;
            step             <= 8'd136;
            band_fail        <= 1'b0;
        end else begin
            if (settle_count != 8'hFF) settle_count <= settle_count + 8'd1;
            table_clear      <= 1'b0;

            // measurement span
            if (measuring) begin
                if (!started) begin
                    if (advance_ok) begin
                        started   <= 1'b1;
                        span      <= '0;
                        deviation <= '0;
                        turn_sum  <= '0;
                    end
                end else begin
                    span      <= span + 6'd1;
                    deviation <= advance_ok ? deviation_next : deviation - 18'sd576;
                    turn_sum  <= turn_sum + 11'(turn_r);
                end
            end

            if (!run && state != IDLE) begin
                state     <= IDLE;
                fine_hold <= 1'b1;
                loop_on   <= 1'b0;
                measuring <= 1'b0;
            end else begin
                case (state)

                    // the bank shows the COARSE and FINE registers until the sequence starts
                    IDLE: begin
                        band_fail  <= 1'b0;
                        coarse     <= idle_coarse;
                        fine_value <= idle_fine;
                        if (run) begin
                            state              <= SETTLE;
                            searched           <= 1'b0;
                            window_then_divide <= 1'b0;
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
                            norm       <= cfg_norm_override ? cfg_norm : 7'd41;
                            step       <= cfg_step;
                            cycle      <= '0;
                            if (cfg_window_restore) begin
                                window      <= cfg_window;
                                state       <= !cfg_code_override ? SEARCH
                                             : (cfg_norm_override ? LOOP : NORMALISE);
                                measuring   <= 1'b0;
                                bit_index   <= 3'd4;
                                code        <= '0;
                                kept_any    <= 1'b0;
                                sixth       <= 1'b0;
                                second_half <= 1'b0;
                            end else begin
                                state       <= WINDOW;
                                table_clear <= 1'b1;
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Count windows: where cnt0 - cnt12 steps as the fraction sweeps
                    // -------------------------------------------------------------------------

                    WINDOW: begin
                        fine_value <= dithered(base, cycle >= 6'(WINDOW_CYCLES / 2));
                        cycle      <= cycle + 6'd1;
                        if (cycle == 6'(WINDOW_CYCLES - 1)) begin
                            state        <= SCORE;
                            cycle        <= '0;
                            candidate    <= '0;
                            scores_valid <= 2'b00;
                            best_score   <= '0;
                            best         <= '0;
                        end
                    end

                    SCORE: begin
                        fine_value <= base;
                        for (int k = 0; k < 4; k++)
                            scores[k] <= popcount(seen & ~(high ^ run_mask(candidate + 5'(k))));
                        scored       <= candidate;
                        scores_valid <= {scores_valid[0], candidate != 5'd24};
                        if (candidate != 5'd24) candidate <= candidate + 5'd4;
                        if (scores_valid[1]) begin
                            best       <= round_best;
                            best_score <= round_score;
                        end
                        if (candidate == 5'd24 && scores_valid == 2'b10) begin
                            cycle <= '0;
                            if (!reference_known) begin
                                state       <= WINDOW;
                                table_clear <= 1'b1;
                                base        <= base + 8'd24;
                            end else begin
                                window <= round_best;
                                if (window_then_divide) begin
                                    state       <= DIVIDE;
                                    divide_norm <= 1'b1;
                                    divide_step <= 4'd15;
                                end else begin
                                    state       <= cfg_code_override
                                                 ? (cfg_norm_override ? LOOP : NORMALISE)
                                                 : SEARCH;
                                    measuring   <= 1'b0;
                                    bit_index   <= 3'd4;
                                    code        <= '0;
                                    kept_any    <= 1'b0;
                                    sixth       <= 1'b0;
                                    second_half <= 1'b0;
                                end
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Band search: five binary steps, then the missing neighbour
                    // -------------------------------------------------------------------------

                    SEARCH: begin
                        fine_value <= 8'd128;
                        if (sixth && sixth_kind == 2'd0 && !measuring) begin
                            // nearer of code and code + 1
                            searched    <= 1'b1;
                            cycle       <= '0;
                            second_half <= 1'b0;
                            base        <= 8'd128;
                            if (code == 5'd31 || (!kept_any && deviation_high <= 0)) begin
                                coarse <= code;
                                slope  <= '0;
                                if (high_magnitude > 18'sd0 + 18'(FAIL_DEVIATION)) begin
                                    state     <= FAIL;
                                    band_fail <= 1'b1;
                                end else begin
                                    state <= cfg_norm_override ? LOOP : NORMALISE;
                                end
                            end else begin
                                coarse <= nearer;
                                slope  <= 12'(deviation_high - deviation_low);
                                if (nearer_error > 18'sd0 + 18'(FAIL_DEVIATION)) begin
                                    state     <= FAIL;
                                    band_fail <= 1'b1;
                                end else begin
                                    state <= cfg_norm_override ? LOOP : NORMALISE;
                                end
                            end
                        end else if (!measuring && cycle == '0) begin
                            // the code to measure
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
                                measuring <= 1'b1;
                                started   <= 1'b0;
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
                                    deviation_low  <= deviation_next;
                                end
                                if (bit_index == 3'd0) begin
                                    // the pair is code and code + 1; measure the one missing
                                    sixth <= 1'b1;
                                    if (deviation_next > 0) sixth_kind <= (trial == 5'd31) ? 2'd0 : 2'd2;
                                    else                    sixth_kind <= kept_any ? 2'd0 : 2'd1;
                                end else begin
                                    bit_index <= bit_index - 3'd1;
                                end
                            end else begin
                                if (sixth_kind == 2'd1) deviation_high <= deviation_next;
                                else                    deviation_low  <= deviation_next;
                                sixth_kind <= 2'd0;
                            end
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
                                measuring <= 1'b1;
                                started   <= 1'b0;
                            end
                        end else if (measure_done) begin
                            measuring <= 1'b0;
                            cycle     <= '0;
                            if (!second_half) begin
                                second_half  <= 1'b1;
                                turn_64      <= turn_sum + 11'(turn_r);
                            end else begin
                                // the fraction ran against the phase: flip the mirror and
                                // calibrate the windows again before dividing
                                divide_norm <= 1'b1;
                                divide_step <= 4'd15;
                                if (turn_difference < 0) begin
                                    denominator        <= 12'(-turn_difference);
                                    mirror             <= !mirror;
                                    window_then_divide <= 1'b1;
                                    state              <= WINDOW;
                                    table_clear        <= 1'b1;
                                    fine_value         <= base;
                                end else begin
                                    denominator <= 12'(turn_difference);
                                    state       <= DIVIDE;
                                end
                            end
                        end
                    end

                    // -------------------------------------------------------------------------
                    // Restoring division, nine quotient bits, saturated to eight
                    // -------------------------------------------------------------------------

                    // norm = NORM_K / denominator, then the coarse step in LSB =
                    // 512 * search step / denominator, each rounded to nearest.

                    DIVIDE: begin
                        fine_value <= base;
                        if (divide_step == 4'd15) begin
                            if (denominator == '0 || denominator[11]) begin
                                // no tuning slope: the fine bank does not move the oscillator
                                state     <= FAIL;
                                band_fail <= 1'b1;
                            end else begin
                                numerator <= divide_norm
                                           ? 20'(NORM_K) + 20'(denominator >> 1)
                                           : ((slope > 12'd511) ? 20'(511 << 9) : 20'({slope[8:0], 9'd0}))
                                             + 20'(denominator >> 1);
                                divisor     <= 20'({denominator[10:0], 8'd0});
                                quotient    <= '0;
                                divide_step <= '0;
                            end
                        end else if (divide_step < 4'd9) begin
                            if (numerator >= divisor) begin
                                numerator <= numerator - divisor;
                                quotient  <= {quotient[7:0], 1'b1};
                            end else begin
                                quotient  <= {quotient[7:0], 1'b0};
                            end
                            divisor     <= divisor >> 1;
                            divide_step <= divide_step + 4'd1;
                        end else begin
                            if (divide_norm) begin
                                if (!cfg_norm_override)
                                    norm <= (quotient == '0) ? 7'd1
                                          : (quotient > 9'd127) ? 7'd127 : 7'(quotient);
                                divide_norm <= 1'b0;
                                divide_step <= 4'd15;
                                if (!searched) begin
                                    state      <= LOOP;
                                    fine_value <= base;
                                end
                            end else begin
                                if (quotient != '0)
                                    step <= (quotient > 9'd255) ? 8'd255 : 8'(quotient);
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
