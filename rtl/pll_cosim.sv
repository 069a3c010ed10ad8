// ---------------------------------------------------------------------------------------------
// pll_cosim.sv   pll_core wrapper for ngspice d_cosim under Icarus
// ---------------------------------------------------------------------------------------------

`timescale 1ps/1ps

// ngspice's Icarus shim keeps each port in one 32-bit word, so the 64-bit input and 80-bit
// output vectors are split into ports of at most 32 bits, declared most significant first.
// The d_cosim instance then lists din[63] .. din[0] and dout[79] .. dout[0] in that order.
// The wrapper is for simulation only and is hidden from synthesis, so pll_core stays the top.

`ifndef SYNTHESIS

module pll_cosim #(
    parameter int NORM = 64
) (
    input  logic [63:32] din_63_32,
    input  logic [31:0]  din_31_0,
    output logic [79:64] dout_79_64,
    output logic [63:32] dout_63_32,
    output logic [31:0]  dout_31_0
);

    logic [63:0] din;
    logic [79:0] dout;

    assign din                                  = {din_63_32, din_31_0};
    assign {dout_79_64, dout_63_32, dout_31_0} = dout;

    // ---------------------------------------------------------------------------------------------
    // Reset at start
    // ---------------------------------------------------------------------------------------------

    // The core's reset is held high for the first picosecond, so that a deck that holds rst_n
    // low from time 0 still gives the asynchronous resets a falling edge.

    logic boot;

    initial begin
        boot = 1'b0;
        #1 boot = 1'b1;
    end

    // ---------------------------------------------------------------------------------------------
    // Core
    // ---------------------------------------------------------------------------------------------

    logic [4:0]  coarse;
    logic [59:0] fine_groups;
    logic [7:0]  fine;
    logic        valid, garbled;

    pll_core core (
        .ckr            (din[0]),
        .rst_n          (boot ? din[1] : 1'b1),
        .q              (din[25:2]),
        .cnt0           (din[33:26]),
        .cnt12          (din[41:34]),
        .preset_coarse  (din[46:42]),
        .preset_fine    (din[54:47]),
        .start_in_track (din[55]),
        .mirror         (din[56]),
        .target         (din[61:57]),
        .norm           (8'(NORM)),
        .coarse         (coarse),
        .fine_groups    (fine_groups),
        .fine           (fine),
        .valid          (valid),
        .garbled        (garbled)
    );

    assign dout = {5'd0, garbled, valid, fine, fine_groups, coarse};

endmodule

`endif
