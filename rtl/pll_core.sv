// ---------------------------------------------------------------------------------------------
// pll_core.sv   decode, phase detector, filter and distributor
// ---------------------------------------------------------------------------------------------

// The sample (q, cnt0, cnt12) is registered on a ckr edge and the code and fine groups it
// produces are registered on the next one. While rst_n is low, and for two ckr edges after it
// rises, the outputs show the preset codes and the registers load them.

module pll_core #(
    parameter int KP_TRACK   = 24,
    parameter int KI_TRACK   = 24,
    parameter int KP_ACQ     = 96,
    parameter int KI_ACQ     = 512,
    parameter int ACQ_CYCLES = 24,
    parameter int TOL_TRACK  = 1,
    parameter int TOL_ACQ    = 4,
    parameter int SEL_LOW    = 6,
    parameter int SEL_HIGH   = 18
) (
    input  logic        ckr,
    input  logic        rst_n,
    input  logic [23:0] q,
    input  logic [7:0]  cnt0,
    input  logic [7:0]  cnt12,
    input  logic [4:0]  preset_coarse,
    input  logic [7:0]  preset_fine,
    input  logic        start_in_track,
    input  logic        mirror,
    input  logic [4:0]  target,
    input  logic [7:0]  norm,
    output logic [4:0]  coarse,
    output logic [59:0] fine_groups,
    output logic [7:0]  fine,
    output logic        valid,
    output logic        garbled
);

    // ---------------------------------------------------------------------------------------------
    // Reset release
    // ---------------------------------------------------------------------------------------------

    logic [1:0] release_sync;
    logic       run;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) release_sync <= '0;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run = release_sync[1];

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
    // Loop
    // ---------------------------------------------------------------------------------------------

    logic [4:0]         fraction;
    logic               sample_garbled, sample_valid, track;
    logic signed [13:0] error;
    logic [7:0]         code, code_next;

    tdc_decode decode (
        .q        (q_sample),
        .mirror   (mirror),
        .fraction (fraction),
        .garbled  (sample_garbled)
    );

    phase_detect #(
        .TOL_TRACK (TOL_TRACK),
        .TOL_ACQ   (TOL_ACQ)
    ) detect (
        .clk      (ckr),
        .rst_n    (rst_n),
        .enable   (run),
        .fraction (fraction),
        .garbled  (sample_garbled),
        .cnt0     (cnt0_sample),
        .cnt12    (cnt12_sample),
        .target   (target),
        .sel_low  (5'(SEL_LOW)),
        .sel_high (5'(SEL_HIGH)),
        .track    (track),
        .error    (error),
        .valid    (sample_valid)
    );

    loop_filter #(
        .KP_TRACK   (KP_TRACK),
        .KI_TRACK   (KI_TRACK),
        .KP_ACQ     (KP_ACQ),
        .KI_ACQ     (KI_ACQ),
        .ACQ_CYCLES (ACQ_CYCLES)
    ) filter (
        .clk            (ckr),
        .rst_n          (rst_n),
        .load           (!run),
        .preset         (preset_fine),
        .start_in_track (start_in_track),
        .error          (error),
        .valid          (sample_valid),
        .norm           (norm),
        .code           (code),
        .code_next      (code_next),
        .integrator     (),
        .track          (track)
    );

    // ---------------------------------------------------------------------------------------------
    // Bank outputs
    // ---------------------------------------------------------------------------------------------

    // The groups are registered so that no decoding glitch reaches the bank. The preset path
    // drives the bank while the registers have had no clock.

    logic [59:0] groups_next, groups, groups_preset;
    logic [4:0]  coarse_held;

    fine_distribute distribute (
        .code   (code_next),
        .groups (groups_next)
    );

    fine_distribute distribute_preset (
        .code   (preset_fine),
        .groups (groups_preset)
    );

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            groups      <= '0;
            coarse_held <= '0;
            valid       <= 1'b0;
            garbled     <= 1'b0;
        end else begin
            groups      <= groups_next;
            coarse_held <= run ? coarse_held : preset_coarse;
            valid       <= run && sample_valid;
            garbled     <= run && sample_garbled;
        end
    end

    assign fine_groups = run ? groups : groups_preset;
    assign fine        = run ? code : preset_fine;
    assign coarse      = run ? coarse_held : preset_coarse;

endmodule
