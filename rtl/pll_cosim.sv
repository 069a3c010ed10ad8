// ---------------------------------------------------------------------------------------------
// pll_cosim.sv   tolringclock_logic wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------------------------

`timescale 1ps/1ps

// ngspice's Icarus shim keeps each port in one 32-bit word, so the 64-bit input and 96-bit
// output vectors are split into ports of at most 32 bits, declared most significant first.
// The d_cosim instance lists din[63] .. din[0] and dout[95] .. dout[0] in that order. The
// wrapper is for simulation only and is hidden from synthesis.

`ifndef SYNTHESIS

module pll_cosim (
    input  logic [63:32] din_63_32,
    input  logic [31:0]  din_31_0,
    output logic [95:64] dout_95_64,
    output logic [63:32] dout_63_32,
    output logic [31:0]  dout_31_0
);

    logic [63:0] din;
    logic [95:0] dout;

    assign din                                 = {din_63_32, din_31_0};
    assign {dout_95_64, dout_63_32, dout_31_0} = dout;

    // ---------------------------------------------------------------------------------------------
    // Reset at start
    // ---------------------------------------------------------------------------------------------

    // The logic's reset is held high for the first picosecond, so that a deck that holds rst_n
    // low from time 0 still gives the asynchronous resets a falling edge.

    logic boot;

    initial begin
        boot = 1'b0;
        #1 boot = 1'b1;
    end

    // ---------------------------------------------------------------------------------------------
    // Logic
    // ---------------------------------------------------------------------------------------------

    logic [7:0]  reg_rdata, fine;
    logic        lock, out_enable, bias_enable;
    logic [4:0]  coarse;
    logic [59:0] fine_groups;
    logic [1:0]  out_mode;
    logic [2:0]  amp_trim;
    logic [3:0]  state;

    tolringclock_logic core (
        .ckr         (din[0]),
        .ckdiv       (din[1]),
        .ref_in      (din[2]),
        .rst_n       (boot ? din[3] : 1'b1),
        .reg_addr    (din[7:4]),
        .reg_wdata   (din[15:8]),
        .reg_we      (din[16]),
        .q           (din[40:17]),
        .cnt0        (din[48:41]),
        .cnt12       (din[56:49]),
        .reg_rdata   (reg_rdata),
        .lock        (lock),
        .coarse      (coarse),
        .fine_groups (fine_groups),
        .out_mode    (out_mode),
        .out_enable  (out_enable),
        .amp_trim    (amp_trim),
        .bias_enable (bias_enable),
        .fine        (fine),
        .state       (state)
    );

    assign dout = {3'd0, state, fine, bias_enable, amp_trim, out_enable, out_mode, fine_groups,
                   coarse, lock, reg_rdata};

endmodule

`endif
