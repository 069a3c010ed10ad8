// ---------------------------------------------------------------------------------------------
// tolringclock_logic.sv   logic top of the tolringclock PLL
// ---------------------------------------------------------------------------------------------

// Sample to code takes four ckr edges. Edge k registers the sample (q, cnt0, cnt12). Decode,
// window rotation and count selection fill the cycle to edge k+1, the phase detector's
// alignment and error the cycle to k+2, the filter's products the cycle to k+3, and the
// integrator, code and distributor the cycle to k+4, which registers the fine code and the group
// bits that drive the bank.

module tolringclock_logic (
    // IP ports
    input  logic        ref_in,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    output logic        lock,

    // analog side
    input  logic        ckr,
    input  logic        ckdiv,
    input  logic [23:0] q,
    input  logic [7:0]  cnt0,
    input  logic [7:0]  cnt12,
    output logic [4:0]  coarse,
    output logic [59:0] fine_groups,
    output logic [1:0]  out_mode,
    output logic        out_enable,
    output logic [2:0]  amp_trim,
    output logic        bias_enable,

    // observation
    output logic [7:0]  fine,
    output logic [3:0]  state
);

    // ---------------------------------------------------------------------------------------------
    // Reset release and ckr activity
    // ---------------------------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       running;
    logic [1:0] ckr_count;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= '0;
            ckr_count    <= '0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            ckr_count    <= {ckr_count[0], !ckr_count[1]};
        end
    end

    assign running = release_sync[1];

    // ---------------------------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------------------------

    logic       cfg_run, cfg_track, cfg_code_override, cfg_norm_override, cfg_window_restore;
    logic       cfg_mirror;
    logic [4:0] cfg_coarse, cfg_window, cfg_target, idle_coarse;
    logic [7:0] cfg_fine, cfg_step, cfg_settle, idle_fine;
    logic [6:0] cfg_norm;
    logic       osc_dead, ref_lost_clear, ref_lost_sticky, band_fail, monitor_lock;
    logic       mirror;
    logic [4:0] window, loop_coarse;
    logic [6:0] norm;
    logic [7:0] step, code;

    registers control (
        .ckref              (ref_in),
        .ckr                (ckr),
        .rst_n              (rst_n),
        .addr               (reg_addr),
        .wdata              (reg_wdata),
        .we                 (reg_we),
        .rdata              (reg_rdata),
        .out_mode           (out_mode),
        .out_enable         (out_enable),
        .amp_trim           (amp_trim),
        .bias_enable        (bias_enable),
        .cfg_run            (cfg_run),
        .cfg_track          (cfg_track),
        .cfg_code_override  (cfg_code_override),
        .cfg_norm_override  (cfg_norm_override),
        .cfg_window_restore (cfg_window_restore),
        .cfg_mirror         (cfg_mirror),
        .cfg_coarse         (cfg_coarse),
        .cfg_fine           (cfg_fine),
        .cfg_norm           (cfg_norm),
        .cfg_window         (cfg_window),
        .cfg_step           (cfg_step),
        .cfg_settle         (cfg_settle),
        .cfg_target         (cfg_target),
        .idle_coarse        (idle_coarse),
        .idle_fine          (idle_fine),
        .coarse             (loop_coarse),
        .fine               (code),
        .norm               (norm),
        .window             (window),
        .mirror             (mirror),
        .step               (step),
        .state              (state),
        .lock               (lock),
        .band_fail          (band_fail),
        .ref_lost           (ref_lost_sticky),
        .osc_dead           (osc_dead),
        .ref_lost_clear     (ref_lost_clear),
        .ckr_count          (ckr_count)
    );

    // ---------------------------------------------------------------------------------------------
    // Sample registers
    // ---------------------------------------------------------------------------------------------

    logic [23:0] q_sample;
    logic [7:0]  cnt0_sample, cnt12_sample;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            q_sample     <= '0;
            cnt0_sample  <= '0;
            cnt12_sample <= '0;
        end else begin
            q_sample     <= q;
            cnt0_sample  <= cnt0;
            cnt12_sample <= cnt12;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Decode, window rotation and phase detector
    // ---------------------------------------------------------------------------------------------

    // The detector works on r = fraction - window, so cnt0 steps at r = 0 and its count windows
    // (cnt0 for r 6 to 18) sit wherever calibration put the counters' boundary.

    logic [4:0]         fraction, rotated_target;
    logic [23:0]        marker;
    logic               sample_garbled, valid, detect_enable, track, reload, restore;
    logic signed [8:0]  error;
    logic               loop_on;

    function automatic logic [4:0] modulo24(input logic [4:0] a, input logic [4:0] b);
        logic signed [6:0] d;
        d = $signed({2'b00, a}) - $signed({2'b00, b});
        return (d < 0) ? 5'(d + 7'sd24) : 5'(d);
    endfunction

    tdc_decode decode (
        .q        (q_sample),
        .mirror   (mirror),
        .fraction (fraction),
        .marker   (marker),
        .garbled  (sample_garbled)
    );

    assign rotated_target = modulo24(cfg_target, window);
    assign detect_enable  = running && loop_on && !reload;

    phase_detect detect (
        .clk      (ckr),
        .rst_n    (rst_n),
        .enable   (detect_enable),
        .fraction (fraction),
        .marker   (marker),
        .window   (window),
        .garbled  (sample_garbled),
        .cnt0     (cnt0_sample),
        .cnt12    (cnt12_sample),
        .target   (rotated_target),
        .track    (track),
        .error    (error),
        .valid    (valid)
    );

    // the sequencer's copy of the sample, one edge later
    logic       garbled;
    logic [4:0] fraction_held;
    logic [7:0] cnt0_held, cnt12_held;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            garbled       <= 1'b0;
            fraction_held <= '0;
            cnt0_held     <= '0;
            cnt12_held    <= '0;
        end else begin
            garbled       <= sample_garbled;
            fraction_held <= fraction;
            cnt0_held     <= cnt0_sample;
            cnt12_held    <= cnt12_sample;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Sequencer and lock monitor
    // ---------------------------------------------------------------------------------------------

    logic              fine_hold, research, recentre_up, recentre_down, lost_ack, lost;
    logic [7:0]        fine_value, held_fine;
    logic [4:0]        held_coarse;
    logic              held_moved;
    logic signed [9:0] adjust;

    startup sequencer (
        .clk                (ckr),
        .rst_n              (rst_n),
        .run                (cfg_run && running),
        .cfg_code_override  (cfg_code_override),
        .cfg_norm_override  (cfg_norm_override),
        .cfg_window_restore (cfg_window_restore),
        .cfg_mirror         (cfg_mirror),
        .cfg_coarse         (cfg_coarse),
        .cfg_fine           (cfg_fine),
        .idle_coarse        (idle_coarse),
        .idle_fine          (idle_fine),
        .cfg_norm           (cfg_norm),
        .cfg_window         (cfg_window),
        .cfg_step           (cfg_step),
        .cfg_settle         (cfg_settle),
        .fraction           (fraction_held),
        .garbled            (garbled),
        .cnt0               (cnt0_held),
        .cnt12              (cnt12_held),
        .research           (research),
        .coarse_load        (reload || restore),
        .coarse_held        (held_coarse),
        .recentre_up        (recentre_up),
        .recentre_down      (recentre_down),
        .mirror             (mirror),
        .window             (window),
        .coarse             (loop_coarse),
        .fine_hold          (fine_hold),
        .fine_value         (fine_value),
        .loop_on            (loop_on),
        .norm               (norm),
        .step               (step),
        .band_fail          (band_fail),
        .state              (state)
    );

    logic [1:0] lost_sync;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) lost_sync <= '0;
        else        lost_sync <= {lost_sync[0], lost};
    end

    lock_monitor monitor (
        .clk           (ckr),
        .rst_n         (rst_n),
        .active        (loop_on),
        .track         (track),
        .error         (error),
        .valid         (valid),
        .fine          (code),
        .coarse        (loop_coarse),
        .step          (step),
        .lost          (lost_sync[1]),
        .lock          (monitor_lock),
        .reload        (reload),
        .restore       (restore),
        .held_fine     (held_fine),
        .held_coarse   (held_coarse),
        .held_moved    (held_moved),
        .recentre_up   (recentre_up),
        .recentre_down (recentre_down),
        .adjust        (adjust),
        .research      (research),
        .lost_ack      (lost_ack)
    );

    reference_watch watch (
        .ckdiv     (ckdiv),
        .rst_n     (rst_n),
        .ckr_count (ckr_count),
        .ack       (lost_ack),
        .clear     (ref_lost_clear),
        .lost      (lost),
        .sticky    (ref_lost_sticky)
    );

    assign lock = monitor_lock && !lost;

    // ---------------------------------------------------------------------------------------------
    // Filter
    // ---------------------------------------------------------------------------------------------

    logic [59:0] groups_next, groups, groups_held;

    loop_filter filter (
        .clk            (ckr),
        .rst_n          (rst_n),
        .load           (!running || fine_hold || reload || restore),
        .preset         ((reload || restore) ? held_fine : fine_value),
        .start_in_track ((reload || restore) ? !held_moved : cfg_track),
        .error          (error),
        .valid          (valid && loop_on),
        .norm           ({1'b0, norm}),
        .adjust_en      (recentre_up || recentre_down),
        .adjust         (adjust),
        .code           (code),
        .code_next      (),
        .groups_next    (groups_next),
        .integrator     (),
        .track          (track)
    );

    // ---------------------------------------------------------------------------------------------
    // Bank outputs
    // ---------------------------------------------------------------------------------------------

    // The filter forms the group bits of its next code. While the reference is declared lost
    // the bank shows the held codes. ckr has stopped then,
    // so both sides of the multiplexer are static when it switches.

    fine_distribute distribute_held (
        .code   (held_fine),
        .groups (groups_held)
    );

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) groups <= {{4{5'd10}}, {8{5'd11}}};
        else        groups <= groups_next;
    end

    assign fine_groups = lost ? groups_held : groups;
    assign coarse      = lost ? held_coarse : loop_coarse;
    assign fine        = lost ? held_fine : code;

endmodule
