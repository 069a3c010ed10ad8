// ---------------------------------------------------------------------------------------------
// pll_cosim.sv   tolringclock_logic wrapper for ngspice d_cosim
// ---------------------------------------------------------------------------------------------

`timescale 1ps/1fs

// ngspice's Icarus shim keeps each port in one 32-bit word, so the 64-bit input and 96-bit
// output vectors are split into ports of at most 32 bits, declared most significant first.
// The d_cosim instance lists din[63] .. din[0] and dout[95] .. dout[0] in that order. The
// wrapper is for simulation only and is hidden from synthesis. Its precision is 1 fs so that
// a replay fits inside the deck's first picosecond.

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
    // Replay of recorded inputs
    // ---------------------------------------------------------------------------------------------

    // With +replay+FILE the logic first takes the input words of FILE, one every femtosecond,
    // and reaches the state that those inputs gave it in an earlier run. A deck started in lock
    // uses this to begin with the logic where a restore through the register port left it,
    // without simulating that restore on transistors. The outputs stay low until the replay
    // ends. After it, reset is held released: the deck starts with rst_n high, but a bridge
    // passes its first level only after its delay.

    logic        replay_mode, replaying;
    logic [63:0] replayed;

    initial begin
        string       path;
        int          file, count;
        logic [63:0] value;

        replay_mode = 1'b0;
        replaying   = 1'b0;
        replayed    = 64'd8;
        if ($value$plusargs("replay+%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "replay file %0s not found", path);
            replay_mode = 1'b1;
            replaying   = 1'b1;
            count       = 0;
            while ($fscanf(file, "%b\n", value) == 1) begin
                #0.001 replayed = value;
                count++;
            end
            $fclose(file);
            if (count == 0) $fatal(1, "replay file %0s holds no input word", path);
            #0.001 replaying = 1'b0;
        end
    end

    logic [63:0] inputs;
    logic        reset_n;

    assign inputs  = replaying ? replayed : din;
    assign reset_n = replaying ? replayed[3] : (replay_mode || !boot ? 1'b1 : din[3]);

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
        .ckr         (inputs[0]),
        .ckdiv       (inputs[1]),
        .ref_in      (inputs[2]),
        .rst_n       (reset_n),
        .reg_addr    (inputs[7:4]),
        .reg_wdata   (inputs[15:8]),
        .reg_we      (inputs[16]),
        .q           (inputs[40:17]),
        .cnt0        (inputs[48:41]),
        .cnt12       (inputs[56:49]),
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

    assign dout = replaying ? '0 : {3'd0, state, fine, bias_enable, amp_trim, out_enable, out_mode,
                                    fine_groups, coarse, lock, reg_rdata};

endmodule

`endif
