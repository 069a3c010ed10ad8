// ---------------------------------------------------------------------------------------------
// loop_filter.sv   proportional-integral filter with two gears, two stages
// ---------------------------------------------------------------------------------------------

// Fixed point: the integrator holds fine LSB with 10 fractional bits, g = norm/64,
// Kp = kp/16 and Ki = ki/1024 LSB per half-step. On a valid sample, with the integrator before
// the sample's update,
//   code = clamp(floor((i + kp*norm*e + 512) / 1024), 0, 255)
//   i    = clamp(i + round(ki*norm*e / 64), 0, 2^18 - 1)    (halves rounded away from zero)
// and both hold on an invalid one. Stage one registers the two products, with the gear's gains
// kept as registered products of norm; stage two updates the integrator and the code. A sample's
// code therefore leaves two clock edges after its error arrives.
// The shift to track comes on the ACQ_CYCLES-th valid sample: that sample still uses the
// acquisition gains, and the integrator also takes (kp_acq - kp_track)*norm*e, half of its
// proportional product because KP_ACQ is twice KP_TRACK, so the code does not jump.
// A coarse re-centring (adjust_en) moves the integrator by the coarse step and returns the
// filter to the acquisition gear for ACQ_CYCLES valid samples: the measured step misses the step
// crossed by a few per cent, and the acquisition gear's integrator removes the frequency hit
// eight times as fast as the track gear's.

module loop_filter #(
    parameter int KP_TRACK   = 24,
    parameter int KI_TRACK   = 12,
    parameter int KP_ACQ     = 48,
    parameter int KI_ACQ     = 96,
    parameter int ACQ_CYCLES = 24
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic [7:0]        preset,
    input  logic              start_in_track,
    input  logic signed [8:0] error,
    input  logic              valid,
    input  logic [7:0]        norm,
    input  logic              adjust_en,
    input  logic signed [9:0] adjust,
    output logic [7:0]        code,
    output logic [7:0]        code_next,
    output logic [59:0]       groups_next,
    output logic [17:0]       integrator,
    output logic              track
);

    localparam int COUNT_BITS = $clog2(ACQ_CYCLES + 1);
    localparam int I_MAX      = (1 << 18) - 1;

    if (KP_ACQ != 2 * KP_TRACK) begin : gear_check
        $error("loop_filter: the bumpless shift needs KP_ACQ = 2 * KP_TRACK");
    end

    // ---------------------------------------------------------------------------------------------
    // Gains
    // ---------------------------------------------------------------------------------------------

    // The gains of the gear that the next sample will use are registered, so the products need
    // no selection.

    logic [COUNT_BITS-1:0] acq_count;
    logic                  shift, track_next;
    logic [14:0]           gain_p, gain_i;

    assign shift      = !track && valid && !load && (acq_count == COUNT_BITS'(ACQ_CYCLES - 1));
    assign track_next = load ? start_in_track : (adjust_en ? 1'b0 : (shift || track));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gain_p <= '0;
            gain_i <= '0;
        end else begin
            gain_p <= track_next ? 15'(KP_TRACK) * 15'(norm) : 15'(KP_ACQ) * 15'(norm);
            gain_i <= track_next ? 15'(KI_TRACK) * 15'(norm) : 15'(KI_ACQ) * 15'(norm);
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Stage one: products
    // ---------------------------------------------------------------------------------------------

    logic signed [23:0] proportional, integral_raw;
    logic               valid_1, shift_1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            proportional <= '0;
            integral_raw <= '0;
            valid_1      <= 1'b0;
            shift_1      <= 1'b0;
            track        <= 1'b0;
            acq_count    <= '0;
        end else begin
            proportional <= error * $signed({1'b0, gain_p});
            integral_raw <= error * $signed({1'b0, gain_i});
            valid_1      <= valid && !load;
            shift_1      <= shift;
            track        <= track_next;
            if (load || adjust_en)        acq_count <= '0;
            else if (!track && valid)     acq_count <= acq_count + 1'b1;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Stage two: integrator and code
    // ---------------------------------------------------------------------------------------------

    // Each sum is one multi-operand addition. The integrator's is formed in 2^-16 LSB, where the
    // rounding of the integral step is a constant: floor((64 i + raw + 31 or 32) / 64) equals
    // i + round(raw / 64), halves away from zero.

    // integrator_plus is the integrator + 512, kept beside it, so the code is one addition.

    logic signed [31:0] code_sum, i_sum, i_sum_plus, adjusted;
    logic signed [24:0] code_round;
    logic [17:0]        integrator_next;
    logic [18:0]        integrator_plus, plus_next;

    always_comb begin
        code_sum   = $signed({13'd0, integrator_plus}) + 32'(proportional);
        code_round = 25'(code_sum >>> 10);
        i_sum      = ($signed({8'd0, integrator, 6'd0}) + 32'(integral_raw)
                      + (integral_raw < 0 ? 32'sd31 : 32'sd32)
                      + (shift_1 ? 32'(proportional) * 32'sd32 : 32'sd0)) >>> 6;
        i_sum_plus = ($signed({8'd0, integrator, 6'd0}) + 32'(integral_raw)
                      + (integral_raw < 0 ? 32'sd32799 : 32'sd32800)
                      + (shift_1 ? 32'(proportional) * 32'sd32 : 32'sd0)) >>> 6;
        adjusted   = $signed({14'd0, integrator}) + 32'(adjust) * 32'sd1024;

        if (load) begin
            code_next       = preset;
            integrator_next = {preset, 10'd0};
            plus_next       = {1'b0, preset, 10'd512};
        end else if (adjust_en) begin
            // coarse re-centring: the integrator takes the coarse step, the sample is skipped
            if (adjusted < 0) begin
                integrator_next = '0;
                plus_next       = 19'd512;
            end else if (adjusted > I_MAX) begin
                integrator_next = 18'(I_MAX);
                plus_next       = 19'(I_MAX + 512);
            end else begin
                integrator_next = 18'(adjusted);
                plus_next       = 19'(adjusted + 32'sd512);
            end
            code_next = (integrator_next >= 18'(I_MAX - 511)) ? 8'd255 : 8'(plus_next >> 10);
        end else if (valid_1) begin
            if (code_round < 0)          code_next = 8'd0;
            else if (code_round > 255)   code_next = 8'd255;
            else                         code_next = 8'(code_round);
            if (i_sum < 0) begin
                integrator_next = '0;
                plus_next       = 19'd512;
            end else if (i_sum > I_MAX) begin
                integrator_next = 18'(I_MAX);
                plus_next       = 19'(I_MAX + 512);
            end else begin
                integrator_next = 18'(i_sum);
                plus_next       = 19'(i_sum_plus);
            end
        end else begin
            code_next       = code;
            integrator_next = integrator;
            plus_next       = integrator_plus;
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Group bits of the next code
    // ---------------------------------------------------------------------------------------------

    // The sample's code is distributed from the low bits of its rounded sum while the clamp is
    // decided beside it; the other sources of the code (preset, re-centring, hold) arrive early
    // and have their own table.

    localparam logic [59:0] GROUPS_LOW  = '0;                          // code 0
    localparam logic [59:0] GROUPS_HIGH = {{9{5'd30}}, {3{5'd31}}};   // code 255

    logic        sample_path;
    logic [7:0]  other_code;
    logic [59:0] groups_sample, groups_other;

    assign sample_path = !load && !adjust_en && valid_1;
    assign other_code  = load ? preset : (adjust_en ? code_next : code);

    fine_distribute distribute_sample (
        .code   (code_round[7:0]),
        .groups (groups_sample)
    );

    fine_distribute distribute_other (
        .code   (other_code),
        .groups (groups_other)
    );

    always_comb begin
        if (!sample_path)           groups_next = groups_other;
        else if (code_round < 0)    groups_next = GROUPS_LOW;
        else if (code_round > 255)  groups_next = GROUPS_HIGH;
        else                        groups_next = groups_sample;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code            <= 8'd128;
            integrator      <= 18'(128 << 10);
            integrator_plus <= 19'((128 << 10) + 512);
        end else begin
            code            <= code_next;
            integrator      <= integrator_next;
            integrator_plus <= plus_next;
        end
    end

endmodule
