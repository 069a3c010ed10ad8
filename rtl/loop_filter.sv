// ---------------------------------------------------------------------------------------------
// loop_filter.sv   proportional-integral filter with two gears
// ---------------------------------------------------------------------------------------------

// Fixed point: the integrator holds fine LSB with 10 fractional bits, g = norm/64,
// Kp = kp/16 and Ki = ki/1024 LSB per half-step. On a valid sample, with the integrator before
// the sample's update,
//   code = clamp(floor((i + kp*norm*e + 512) / 1024), 0, 255)
//   i    = clamp(i + round(ki*norm*e / 64), 0, 2^18 - 1)    (halves rounded away from zero)
// and both hold on an invalid one. The code register takes the sample's result at the next clock
// edge. The error is saturated at +-511 half-steps first, which keeps the multipliers
// short; a larger error only slows the acquisition slew. The shift to track comes on the ACQ_CYCLES-th valid sample: that sample still sets the
// code with the acquisition Kp, and the integrator also takes (kp_acq - kp_track)*norm*e, so
// the code does not jump when the gain drops.

module loop_filter #(
    parameter int KP_TRACK   = 24,
    parameter int KI_TRACK   = 24,
    parameter int KP_ACQ     = 96,
    parameter int KI_ACQ     = 512,
    parameter int ACQ_CYCLES = 24
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic [7:0]         preset,
    input  logic               start_in_track,
    input  logic signed [13:0] error,
    input  logic               valid,
    input  logic [7:0]         norm,
    input  logic               adjust_en,
    input  logic signed [9:0]  adjust,
    output logic [7:0]         code,
    output logic [7:0]         code_next,
    output logic [17:0]        integrator,
    output logic               track
);

    localparam int COUNT_BITS = $clog2(ACQ_CYCLES + 1);
    localparam int I_MAX      = (1 << 18) - 1;

    logic [COUNT_BITS-1:0] acq_count;

    // ---------------------------------------------------------------------------------------------
    // Gain products
    // ---------------------------------------------------------------------------------------------

    logic signed [9:0]  limited;
    logic signed [18:0] scaled;
    logic signed [31:0] proportional, integral_raw, integral, bump;
    logic               shift;

    always_comb begin
        if (error > 14'sd511)        limited = 10'sd511;
        else if (error < -14'sd511)  limited = -10'sd511;
        else                         limited = 10'(error);
    end

    assign scaled       = limited * $signed({1'b0, norm});
    assign shift        = !track && valid && !adjust_en &&
                          (acq_count == COUNT_BITS'(ACQ_CYCLES - 1));
    assign proportional = track ? 32'(KP_TRACK * scaled) : 32'(KP_ACQ * scaled);
    assign integral_raw = track ? 32'(KI_TRACK * scaled) : 32'(KI_ACQ * scaled);
    assign integral     = (integral_raw + (integral_raw < 0 ? 32'sd31 : 32'sd32)) >>> 6;
    assign bump         = shift ? 32'((KP_ACQ - KP_TRACK) * scaled) : 32'sd0;

    // ---------------------------------------------------------------------------------------------
    // Next code and integrator
    // ---------------------------------------------------------------------------------------------

    logic signed [31:0] code_sum, code_round, i_sum;
    logic [17:0]        integrator_next;

    always_comb begin
        code_sum   = $signed({14'd0, integrator}) + proportional;
        code_round = (code_sum + 32'sd512) >>> 10;
        i_sum      = $signed({14'd0, integrator}) + integral + bump;

        if (load) begin
            code_next       = preset;
            integrator_next = {preset, 10'd0};
        end else if (adjust_en) begin
            // coarse re-centring: the integrator takes the coarse step, the sample is skipped
            i_sum = $signed({14'd0, integrator}) + 32'(adjust) * 32'sd1024;
            if (i_sum < 0)               integrator_next = '0;
            else if (i_sum > I_MAX)      integrator_next = 18'(I_MAX);
            else                         integrator_next = 18'(i_sum);
            code_next = (integrator_next >= 18'(I_MAX - 511)) ? 8'd255
                                                               : 8'((integrator_next + 18'd512) >> 10);
        end else if (valid) begin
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

    // ---------------------------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 8'd128;
            integrator <= 18'(128 << 10);
            track      <= 1'b0;
            acq_count  <= '0;
        end else begin
            code       <= code_next;
            integrator <= integrator_next;
            if (load) begin
                track     <= start_in_track;
                acq_count <= '0;
            end else if (shift) begin
                track     <= 1'b1;
            end else if (!track && valid && !adjust_en) begin
                acq_count <= acq_count + 1'b1;
            end
        end
    end

endmodule
