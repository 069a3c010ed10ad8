// ---------------------------------------------------------------------------------------------
// lock_monitor.sv   lock, hold, relock and coarse re-centring
// ---------------------------------------------------------------------------------------------

// The phase error pe = e >>> 1 TDC steps comes from the detector's error e = 2*pe + 1. Lock is
// 16 valid samples in a row within 2 steps whose first and last differ by at most one step, so
// the mean frequency over them is within about 100 ppm. Dropped samples neither count nor break
// the run.

module lock_monitor #(
    parameter int LOCK_CYCLES    = 16,
    parameter int LOSS_CYCLES    = 3,
    parameter int ACQUIRE_LIMIT  = 400,
    parameter int RELOCK_LIMIT   = 100,
    parameter int RAIL_MARGIN    = 16,
    parameter int RAIL_CYCLES    = 64
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               active,
    input  logic               track,
    input  logic signed [8:0]  error,
    input  logic               valid,
    input  logic [7:0]         fine,
    input  logic [4:0]         coarse,
    input  logic [7:0]         step,
    input  logic               lost,
    output logic               lock,
    output logic               reload,
    output logic               restore,
    output logic [7:0]         held_fine,
    output logic [4:0]         held_coarse,
    output logic               held_moved,
    output logic               recentre_up,
    output logic               recentre_down,
    output logic signed [9:0]  adjust,
    output logic               research,
    output logic               lost_ack
);

    localparam int HISTORY = 5;

    logic [7:0] oldest_fine;
    logic [4:0] oldest_coarse;

    logic signed [8:0]  phase_error, first_error, spread;
    logic               near, far;

    assign phase_error = error >>> 1;
    assign near      = (phase_error >= -9'sd2) && (phase_error <= 9'sd2);
    assign far         = (phase_error < -9'sd4) || (phase_error > 9'sd4);
    assign spread      = phase_error - first_error;

    // ---------------------------------------------------------------------------------------------
    // Code history
    // ---------------------------------------------------------------------------------------------

    // Codes shift in only while locked, so the held pair is one that the loop had at lock at
    // least four cycles before the event. After the codes move by the measured coarse step (a
    // track re-centre, or a held pair re-centred as it is loaded) the shift pauses until
    // LOCK_CYCLES valid samples in a row fall within 2 steps. Lock stays high across a track
    // re-centre and the phase shows a missed step only a few cycles later, so without the pause
    // the held pair could carry that miss.

    logic [7:0] fine_history   [HISTORY];
    logic [4:0] coarse_history [HISTORY];

    // A held fine code near a rail is re-centred as it is reloaded, so the relock does not
    // start by waiting out the rail count. The re-centred pair is off by the error of the
    // measured coarse step: the rounding of the 8-cycle search measurement (one TDC step in
    // about 30, 3 %) and about 2 % between the step measured and the neighbouring step crossed.
    // Every unit of every coarse bit switches the same capacitance, so the steps at the carries
    // are within 1 % of bit 0's (sizing/tables/coarse_bank_*.csv).
    // The track gear's integrator takes over 1 us to remove 3 % of a step (200 ppm), so
    // held_moved makes such a relock start in the acquisition gear.

    assign oldest_fine   = fine_history[HISTORY-1];
    assign oldest_coarse = coarse_history[HISTORY-1];

    always_comb begin
        held_fine   = oldest_fine;
        held_coarse = oldest_coarse;
        held_moved  = 1'b0;
        if (oldest_fine >= 8'(256 - RAIL_MARGIN) && oldest_coarse != 5'd31 && oldest_fine >= step) begin
            held_fine   = oldest_fine - step;
            held_coarse = oldest_coarse + 5'd1;
            held_moved  = 1'b1;
        end else if (oldest_fine < 8'(RAIL_MARGIN) && oldest_coarse != 5'd0 &&
                     {1'b0, oldest_fine} + {1'b0, step} < 9'd256) begin
            held_fine   = oldest_fine + step;
            held_coarse = oldest_coarse - 5'd1;
            held_moved  = 1'b1;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Lock and relock
    // ---------------------------------------------------------------------------------------------

    logic       was_active, lost_seen, relocking;
    logic [1:0] dropped;
    logic [4:0] run_length;
    logic [1:0] misses, failures;
    logic [8:0] timer;
    logic [6:0] rail_count;
    logic       attempt_done;
    logic       history_hold;
    logic [4:0] fresh_run;

    assign attempt_done = !lock && (relocking ? timer == 9'(RELOCK_LIMIT)
                                              : timer == 9'(ACQUIRE_LIMIT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock          <= 1'b0;
            reload        <= 1'b0;
            restore       <= 1'b0;
            dropped       <= '0;
            recentre_up   <= 1'b0;
            recentre_down <= 1'b0;
            adjust        <= '0;
            research      <= 1'b0;
            lost_ack      <= 1'b0;
            was_active    <= 1'b0;
            lost_seen     <= 1'b0;
            relocking     <= 1'b0;
            run_length    <= '0;
            first_error   <= '0;
            misses        <= '0;
            failures      <= '0;
            timer         <= '0;
            rail_count    <= '0;
            history_hold  <= 1'b0;
            fresh_run     <= '0;
            for (int k = 0; k < HISTORY; k++) begin
                fine_history[k]   <= 8'd128;
                coarse_history[k] <= 5'd16;
            end
        end else begin
            reload        <= 1'b0;
            restore       <= 1'b0;
            research      <= 1'b0;
            recentre_up   <= 1'b0;
            recentre_down <= 1'b0;
            was_active    <= active;
            lost_ack      <= lost;

            if (!active) begin
                lock       <= 1'b0;
                run_length <= '0;
                misses     <= '0;
                failures   <= '0;
                timer      <= '0;
                rail_count <= '0;
                lost_seen  <= 1'b0;
                relocking  <= 1'b0;
                history_hold <= 1'b0;
                fresh_run    <= '0;
            end else if (!was_active) begin
                for (int k = 0; k < HISTORY; k++) begin
                    fine_history[k]   <= fine;
                    coarse_history[k] <= coarse;
                end
                timer <= '0;

            // reference lost: hold, then relock from the held codes when it returns
            end else if (lost) begin
                lock       <= 1'b0;
                run_length <= '0;
                timer      <= '0;
                if (!lost_seen) begin
                    lost_seen <= 1'b1;
                    reload    <= 1'b1;
                    relocking <= 1'b1;
                    failures  <= '0;
                end

            end else begin
                if (timer != 9'h1FF) timer <= timer + 9'd1;

                // lock detection
                if (valid) begin
                    if (!near) begin
                        run_length <= '0;
                    end else if (run_length == '0) begin
                        first_error <= phase_error;
                        run_length  <= 5'd1;
                    end else if (run_length == 5'(LOCK_CYCLES - 1)) begin
                        if (spread >= -9'sd1 && spread <= 9'sd1 && !lock) begin
                            lock      <= 1'b1;
                            failures  <= '0;
                            lost_seen <= 1'b0;
                            relocking <= 1'b0;
                            run_length <= 5'(LOCK_CYCLES);
                        end else if (!lock) begin
                            run_length <= '0;
                        end
                    end else if (run_length != 5'(LOCK_CYCLES)) begin
                        run_length <= run_length + 5'd1;
                    end
                end

                // two dropped samples in a row while locked: the codes return to the held pair,
                // and the detector carries on
                if (!lock || valid) begin
                    dropped <= '0;
                end else if (dropped != 2'd2) begin
                    dropped <= dropped + 2'd1;
                    if (dropped == 2'd1) restore <= 1'b1;
                end

                // loss of lock
                if (lock && valid) begin
                    if (far) begin
                        misses <= misses + 2'd1;
                        if (misses == 2'(LOSS_CYCLES - 1)) begin
                            lock       <= 1'b0;
                            run_length <= '0;
                            misses     <= '0;
                            reload     <= 1'b1;
                            timer      <= '0;
                            relocking  <= 1'b1;
                            failures   <= '0;
                        end
                    end else begin
                        misses <= '0;
                    end
                end

                // a relock attempt that ran out of time
                if (attempt_done) begin
                    timer <= '0;
                    // band search after the first acquisition or two relocks fail
                    if (!relocking || failures == 2'd1) begin
                        research  <= 1'b1;
                        failures  <= '0;
                        lost_seen <= 1'b0;
                        relocking <= 1'b0;
                    end else begin
                        failures <= failures + 2'd1;
                        reload   <= 1'b1;
                    end
                end

                // history pause after a move by the coarse step
                if ((reload || restore) && held_moved) begin
                    history_hold <= 1'b1;
                    fresh_run    <= '0;
                end else if (history_hold && valid) begin
                    if (!near) begin
                        fresh_run <= '0;
                    end else if (fresh_run == 5'(LOCK_CYCLES - 1)) begin
                        history_hold <= 1'b0;
                        fresh_run    <= '0;
                    end else begin
                        fresh_run <= fresh_run + 5'd1;
                    end
                end

                if (lock && !history_hold) begin
                    for (int k = HISTORY - 1; k > 0; k--) begin
                        fine_history[k]   <= fine_history[k-1];
                        coarse_history[k] <= coarse_history[k-1];
                    end
                    fine_history[0]   <= fine;
                    coarse_history[0] <= coarse;
                end

                // coarse re-centring near a rail of the fine code
                if (track && !reload && (fine >= 8'(256 - RAIL_MARGIN) || fine < 8'(RAIL_MARGIN))) begin
                    rail_count <= rail_count + 7'd1;
                    if (rail_count == 7'(RAIL_CYCLES - 1)) begin
                        rail_count <= '0;
                        if (fine >= 8'(256 - RAIL_MARGIN) && coarse != 5'd31) begin
                            recentre_up  <= 1'b1;
                            adjust       <= -$signed({2'b00, step});
                            history_hold <= 1'b1;
                            fresh_run    <= '0;
                        end else if (fine < 8'(RAIL_MARGIN) && coarse != 5'd0) begin
                            recentre_down <= 1'b1;
                            adjust        <= $signed({2'b00, step});
                            history_hold  <= 1'b1;
                            fresh_run     <= '0;
                        end
                    end
                end else begin
                    rail_count <= '0;
                end
            end
        end
    end

endmodule
