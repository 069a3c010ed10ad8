// ---------------------------------------------------------------------------------------------
// reference_watch.sv   reference loss watchdog on DCO/32
// ---------------------------------------------------------------------------------------------

// ckr advances a two-bit Gray count every edge. DCO/32 (13.3 ns at 2.4 GHz) sees it move on
// every edge while the reference runs, so QUIET edges without a move are 40 to 53 ns without a
// ckr edge: four to five missing reference periods. A gap of three stays below it.
// lost falls only after the ckr domain has acknowledged it, so the loss is never missed there.

module reference_watch #(
    parameter int QUIET = 4
) (
    input  logic       ckdiv,
    input  logic       rst_n,
    input  logic [1:0] ckr_count,
    input  logic       ack,
    input  logic       clear,
    output logic       lost,
    output logic       sticky
);

    logic [1:0] count_meta, count_sync, count_last;
    logic [1:0] ack_meta, clear_meta;
    logic       clear_sync, clear_last;
    logic [2:0] quiet;

    always_ff @(posedge ckdiv or negedge rst_n) begin
        if (!rst_n) begin
            count_meta <= '0;
            count_sync <= '0;
            count_last <= '0;
            ack_meta   <= '0;
            clear_meta <= '0;
            clear_sync <= 1'b0;
            clear_last <= 1'b0;
            quiet      <= '0;
            lost       <= 1'b0;
            sticky     <= 1'b0;
        end else begin
            count_meta <= ckr_count;
            count_sync <= count_meta;
            count_last <= count_sync;
            ack_meta   <= {ack_meta[0], ack};
            clear_meta <= {clear_meta[0], clear};
            clear_sync <= clear_meta[1];
            clear_last <= clear_sync;

            if (count_sync != count_last) begin
                quiet <= '0;
                if (lost && ack_meta[1]) lost <= 1'b0;
            end else if (quiet != 3'(QUIET)) begin
                quiet <= quiet + 3'd1;
            end else if (!ack_meta[1]) begin
                lost   <= 1'b1;
                sticky <= 1'b1;
            end

            if (clear_sync != clear_last && !lost) sticky <= 1'b0;
        end
    end

endmodule
