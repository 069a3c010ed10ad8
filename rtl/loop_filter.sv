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
    input  logic signed [9:0] error,
    input  logic              valid,
    input  logic [7:0]        norm,
    input  logic              adjust_en,
    input  logic signed [9:0] adjust,
    output logic [7:0]        code,
    output logic [7:0]        code_next,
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

    logic [14:0] p_track, p_acq, i_track, i_acq;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p_track <= '0;
            p_acq   <= '0;
            i_track <= '0;
            i_acq   <= '0;
        end else begin
            p_track <= 15'(KP_TRACK) * 15'(norm);
            p_acq   <= 15'(KP_ACQ) * 15'(norm);
            i_track <= 15'(KI_TRACK) * 15'(norm);
            i_acq   <= 15'(KI_ACQ) * 15'(norm);
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Stage one: products
    // ---------------------------------------------------------------------------------------------

    logic [COUNT_BITS-1:0] acq_count;
    logic                  shift;
    logic signed [24:0]    proportional, integral_raw;
    logic                  valid_1, shift_1;

    assign shift = !track && valid && !load && (acq_count == COUNT_BITS'(ACQ_CYCLES - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            proportional <= '0;
            integral_raw <= '0;
            valid_1      <= 1'b0;
            shift_1      <= 1'b0;
            track        <= 1'b0;
            acq_count    <= '0;
        end else begin
            proportional <= error * $signed({1'b0, track ? p_track : p_acq});
            integral_raw <= error * $signed({1'b0, track ? i_track : i_acq});
            valid_1      <= valid && !load;
            shift_1      <= shift;
            if (load) begin
                track     <= start_in_track;
                acq_count <= '0;
            end else if (shift) begin
                track     <= 1'b1;
            end else if (!track && valid) begin
                acq_count <= acq_count + 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Stage two: integrator and code
    // ---------------------------------------------------------------------------------------------

    logic signed [25:0] code_sum, i_sum, integral, bump;
    logic signed [25:0] code_round;
    logic [17:0]        integrator_next;

    assign integral = (26'(integral_raw) + (integral_raw < 0 ? 26'sd31 : 26'sd32)) >>> 6;
    assign bump     = shift_1 ? 26'(proportional >>> 1) : 26'sd0;

    always_comb begin
        code_sum   = $signed({8'd0, integrator}) + 26'(proportional);
        code_round = (code_sum + 26'sd512) >>> 10;
        i_sum      = $signed({8'd0, integrator}) + integral + bump;

        if (load) begin
            code_next       = preset;
            integrator_next = {preset, 10'd0};
        end else if (adjust_en) begin
            // coarse re-centring: the integrator takes the coarse step, the sample is skipped
            i_sum = $signed({8'd0, integrator}) + 26'(adjust) * 26'sd1024;
            if (i_sum < 0)               integrator_next = '0;
            else if (i_sum > I_MAX)      integrator_next = 18'(I_MAX);
            else                         integrator_next = 18'(i_sum);
            code_next = (integrator_next >= 18'(I_MAX - 511)) ? 8'd255
                                                               : 8'((integrator_next + 18'd512) >> 10);
        end else if (valid_1) begin
            if (code_round < 0)          code_next = 8'd0;
            else if (code_round > 255)   code_next = 8'd255;
            else                         code_next = 8'(code_round);
            if (i_sum < 0)               integrator_next = '0;
            else if (i_sum > I_MAX)      integrator_next = 18'(I_MAX);
            else                         integrator_next = 18'(i_sum);
        end else begin
            code_next       = code;
            integrator_next = integrator;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 8'd128;
            integrator <= 18'(128 << 10);
        end else begin
            code       <= code_next;
            integrator <= integrator_next;
        end
    end

endmodule
