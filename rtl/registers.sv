// ---------------------------------------------------------------------------------------------
// registers.sv   register block on ckref with transfer to ckr
// ---------------------------------------------------------------------------------------------

// Writes land on ckref (ref_in). The loop's fields cross to ckr as one snapshot under a
// request-acknowledge handshake: the snapshot is loaded only while no transfer is open and no
// write is being made, and ckr copies it when the synchronised request toggles, so a multi-bit
// field never arrives torn. COARSE and FINE also cross as a pair of their own, so that the bank
// of an idle sequencer takes written codes while the rest of a burst is still being written. The
// analog pins (output mode, enable, AMP trim, bias enable) stay on ckref. Read-back of ckr values
// passes two flops on ckref; a code read while the loop runs can mix two updates, so read twice.

module registers (
    input  logic       ckref,
    input  logic       ckr,
    input  logic       rst_n,

    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    output logic [1:0] out_mode,
    output logic       out_enable,
    output logic [2:0] amp_trim,
    output logic       bias_enable,

    output logic       cfg_run,
    output logic       cfg_track,
    output logic       cfg_code_override,
    output logic       cfg_norm_override,
    output logic       cfg_window_restore,
    output logic       cfg_mirror,
    output logic [4:0] cfg_coarse,
    output logic [7:0] cfg_fine,
    output logic [6:0] cfg_norm,
    output logic [4:0] cfg_window,
    output logic [7:0] cfg_step,
    output logic [7:0] cfg_settle,
    output logic [4:0] cfg_target,
    output logic [4:0] idle_coarse,
    output logic [7:0] idle_fine,

    input  logic [4:0] coarse,
    input  logic [7:0] fine,
    input  logic [6:0] norm,
    input  logic [4:0] window,
    input  logic       mirror,
    input  logic [7:0] step,
    input  logic [3:0] state,
    input  logic       lock,
    input  logic       band_fail,
    input  logic       ref_lost,
    output logic       osc_dead,
    output logic       ref_lost_clear,

    input  logic [1:0] ckr_count
);

    // ---------------------------------------------------------------------------------------------
    // Map
    // ---------------------------------------------------------------------------------------------

    localparam logic [3:0] CONTROL = 4'd0,
                           OUTPUT  = 4'd1,
                           COARSE  = 4'd2,
                           FINE    = 4'd3,
                           NORM    = 4'd4,
                           WINDOW  = 4'd5,
                           STEP    = 4'd6,
                           SETTLE  = 4'd7,
                           TARGET  = 4'd8,
                           STATUS  = 4'd12;

    localparam int SNAPSHOT_BITS = 55;
    // fields at reset, in snapshot order: controls, mirror, coarse, fine, norm, window, step,
    // settle, target and three spare bits
    localparam logic [SNAPSHOT_BITS-1:0] SNAPSHOT_RESET = {5'b00000, 1'b0, 5'd16, 8'd128, 7'd41, 5'd0, 8'd136, 8'd30, 5'd9, 3'd0};
    localparam logic [12:0] CODES_RESET = {5'd16, 8'd128};
    localparam int DEAD_CYCLES   = 64;

    logic [7:0] control_reg, output_reg, fine_reg, step_reg, settle_reg, window_reg;
    logic [4:0] coarse_reg, target_reg;
    logic [6:0] norm_reg;

    assign out_mode    = output_reg[1:0];
    assign out_enable  = output_reg[2];
    assign amp_trim    = output_reg[5:3];
    assign bias_enable = !control_reg[7];

    // ---------------------------------------------------------------------------------------------
    // Writes on ckref
    // ---------------------------------------------------------------------------------------------

    logic [SNAPSHOT_BITS-1:0] file, snapshot;
    logic                     dirty, request;
    logic [1:0]               acknowledge_sync;

    assign file = {control_reg[4:0], window_reg[7], coarse_reg, fine_reg, norm_reg,
                   window_reg[4:0], step_reg, settle_reg, target_reg, 3'd0};

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            control_reg    <= 8'h00;
            output_reg     <= 8'h24;
            {coarse_reg, fine_reg} <= CODES_RESET;
            norm_reg       <= 7'd41;
            window_reg     <= 8'h00;
            step_reg       <= 8'd136;
            settle_reg     <= 8'd30;
            target_reg     <= 5'd9;
            ref_lost_clear <= 1'b0;
        end else if (we) begin
            case (addr)
                CONTROL: control_reg <= wdata;
                OUTPUT:  output_reg  <= wdata;
                COARSE:  coarse_reg  <= wdata[4:0];
                FINE:    fine_reg    <= wdata;
                NORM:    norm_reg    <= (wdata[6:0] == 7'd0) ? 7'd1 : wdata[6:0];
                WINDOW:  window_reg  <= {wdata[7], 2'b00,
                                         (wdata[4:0] > 5'd23) ? 5'd23 : wdata[4:0]};
                STEP:    step_reg    <= wdata;
                SETTLE:  settle_reg  <= wdata;
                TARGET:  target_reg  <= (wdata[4:0] > 5'd23) ? 5'd23 : wdata[4:0];
                STATUS:  ref_lost_clear <= !ref_lost_clear;
                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Snapshot handshake
    // ---------------------------------------------------------------------------------------------

    logic idle, written;

    assign idle    = request == acknowledge_sync[1];
    assign written = we && (addr != OUTPUT) && (addr != STATUS) && (addr <= TARGET);

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            snapshot <= SNAPSHOT_RESET;
            dirty    <= 1'b0;
            request  <= 1'b0;
        end else begin
            // a burst of writes travels as one snapshot, launched on the first edge without one
            if (idle && dirty && !we) begin
                snapshot <= file;
                request  <= !request;
            end
            dirty <= written || (dirty && !(idle && !we));
        end
    end

    logic [1:0] request_sync;
    logic       acknowledge;
    logic [SNAPSHOT_BITS-1:0] copy;

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            request_sync <= '0;
            acknowledge  <= 1'b0;
            copy         <= SNAPSHOT_RESET;
        end else begin
            request_sync <= {request_sync[0], request};
            if (request_sync[1] != acknowledge) begin
                copy        <= snapshot;
                acknowledge <= request_sync[1];
            end
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) acknowledge_sync <= '0;
        else        acknowledge_sync <= {acknowledge_sync[0], acknowledge};
    end

    assign {cfg_window_restore, cfg_norm_override, cfg_code_override, cfg_track, cfg_run,
            cfg_mirror, cfg_coarse, cfg_fine, cfg_norm, cfg_window, cfg_step, cfg_settle,
            cfg_target} = copy[SNAPSHOT_BITS-1:3];

    // ---------------------------------------------------------------------------------------------
    // Code pair handshake
    // ---------------------------------------------------------------------------------------------

    // The pair is launched on the first edge without a write to COARSE or FINE, so writes to
    // the other fields of a burst do not hold it back. The sequencer shows it only in idle and
    // takes its start codes from the main snapshot, which carries the same fields.

    logic [12:0] codes_snapshot, codes_copy;
    logic        codes_dirty, codes_request, codes_acknowledge, codes_idle, codes_written;
    logic [1:0]  codes_request_sync, codes_acknowledge_sync;

    assign codes_idle    = codes_request == codes_acknowledge_sync[1];
    assign codes_written = we && (addr == COARSE || addr == FINE);

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            codes_snapshot <= CODES_RESET;
            codes_dirty    <= 1'b0;
            codes_request  <= 1'b0;
        end else begin
            if (codes_idle && codes_dirty && !codes_written) begin
                codes_snapshot <= {coarse_reg, fine_reg};
                codes_request  <= !codes_request;
            end
            codes_dirty <= codes_written || (codes_dirty && !(codes_idle && !codes_written));
        end
    end

    always_ff @(posedge ckr or negedge rst_n) begin
        if (!rst_n) begin
            codes_request_sync <= '0;
            codes_acknowledge  <= 1'b0;
            codes_copy         <= CODES_RESET;
        end else begin
            codes_request_sync <= {codes_request_sync[0], codes_request};
            if (codes_request_sync[1] != codes_acknowledge) begin
                codes_copy        <= codes_snapshot;
                codes_acknowledge <= codes_request_sync[1];
            end
        end
    end

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) codes_acknowledge_sync <= '0;
        else        codes_acknowledge_sync <= {codes_acknowledge_sync[0], codes_acknowledge};
    end

    assign {idle_coarse, idle_fine} = codes_copy;

    // ---------------------------------------------------------------------------------------------
    // Oscillator watchdog
    // ---------------------------------------------------------------------------------------------

    logic [1:0] count_meta, count_sync, count_last;
    logic [6:0] quiet;

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            count_meta <= '0;
            count_sync <= '0;
            count_last <= '0;
            quiet      <= '0;
            osc_dead   <= 1'b0;
        end else begin
            count_meta <= ckr_count;
            count_sync <= count_meta;
            count_last <= count_sync;
            if (count_sync != count_last) begin
                quiet    <= '0;
                osc_dead <= 1'b0;
            end else if (quiet != 7'(DEAD_CYCLES)) begin
                quiet <= quiet + 7'd1;
            end else begin
                osc_dead <= 1'b1;
            end
        end
    end

    // ---------------------------------------------------------------------------------------------
    // Read-back
    // ---------------------------------------------------------------------------------------------

    logic [40:0] live_meta, live_sync;

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            live_meta <= '0;
            live_sync <= '0;
            rdata     <= '0;
        end else begin
            live_meta <= {coarse, fine, norm, mirror, window, step, state, lock, band_fail, ref_lost};
            live_sync <= live_meta;
            case (addr)
                CONTROL: rdata <= control_reg;
                OUTPUT:  rdata <= output_reg;
                COARSE:  rdata <= {3'd0, live_sync[40:36]};
                FINE:    rdata <= live_sync[35:28];
                NORM:    rdata <= {1'b0, live_sync[27:21]};
                WINDOW:  rdata <= {live_sync[20], 2'b00, live_sync[19:15]};
                STEP:    rdata <= live_sync[14:7];
                SETTLE:  rdata <= settle_reg;
                TARGET:  rdata <= {3'd0, target_reg};
                STATUS:  rdata <= {live_sync[6:3], live_sync[0], osc_dead, live_sync[1], live_sync[2]};
                default: rdata <= '0;
            endcase
        end
    end

endmodule
