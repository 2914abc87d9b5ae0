// ============================================================================
// alc_sar.sv  Successive-approximation search of the ambient-light cancellation
// ============================================================================

`timescale 1ns/1ps

module alc_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       alc,
    input  logic       gain,
    input  logic       cmp,
    output logic [6:0] code,
    output logic       half,
    output logic       done,
    output logic       strobe,
    output logic       gain_sw
);

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    // Both assert at once and release on clk. The search state sits under
    // run_n, so that ALC low abandons a search at once and a search can never
    // be released into the middle of a clk edge. ALC low also clears a result,
    // so CODE stays 0 and DONE low after ALC returns, until the next START.

    logic [1:0] reset_sync;
    logic [1:0] run_sync;
    logic       reset_n;
    logic       run_n;
    logic       run_clear_n;

    assign run_clear_n = rst_n & alc;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    always_ff @(posedge clk or negedge run_clear_n)
        if (!run_clear_n) run_sync <= 2'b00;
        else              run_sync <= {run_sync[0], 1'b1};

    assign reset_n = reset_sync[1];
    assign run_n   = run_sync[1];

    // ------------------------------------------------------------------------
    // START capture and synchroniser
    // ------------------------------------------------------------------------
    // START clocks its own flop, so a pulse shorter than a period is never
    // lost. start_go, the second stage, is high for one period after the first
    // stage rises and clears the capture flop from a single flop, so the clear
    // cannot glitch. A START that rises before the search it asked for has
    // begun is merged with that search; any later START restarts the search.

    logic captured;
    logic start_first;
    logic start_seen;
    logic start_go;
    logic capture_clear_n;

    assign capture_clear_n = reset_n & ~start_go;

    always_ff @(posedge start or negedge capture_clear_n)
        if (!capture_clear_n) captured <= 1'b0;
        else                  captured <= 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_first <= 1'b0;
            start_seen  <= 1'b0;
            start_go    <= 1'b0;
        end else begin
            start_first <= captured;
            start_seen  <= start_first;
            start_go    <= start_first & ~start_seen;
        end

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------
    // trial holds the bit under test, pending the bit whose decision the
    // comparator gives during the present period. The decision is registered
    // at the end of that period, while cmp still holds it.

    logic [6:0] trial;
    logic [6:0] pending;
    logic [6:0] kept;
    logic       busy;
    logic       finished;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) begin
            trial    <= 7'd0;
            pending  <= 7'd0;
            kept     <= 7'd0;
            busy     <= 1'b0;
            finished <= 1'b0;
        end else if (start_go) begin
            trial    <= 7'b100_0000;
            pending  <= 7'd0;
            kept     <= 7'd0;
            busy     <= 1'b1;
            finished <= 1'b0;
        end else if (busy) begin
            trial    <= trial >> 1;
            pending  <= trial;
            kept     <= kept | (pending & {7{cmp}});
            busy     <= ~pending[0];
            finished <= pending[0];
        end

    // ------------------------------------------------------------------------
    // Comparator strobe
    // ------------------------------------------------------------------------
    // The enable moves on the falling edge, so clk & enable has no glitch and
    // rises on the rising edge that ends each trial. ALC low or reset clears
    // the enable at once, which can cut a high phase short but never adds a
    // rising edge.

    logic strobe_enable;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) strobe_enable <= 1'b0;
        else        strobe_enable <= |trial;

    assign strobe = clk & strobe_enable;

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    // A trial sets the bits below the bit under test and, with half, puts
    // the DAC half an LSB below the trial code, so with an exact DAC the
    // search rounds to the nearest code. For a few ns after each strobe edge
    // cmp still shows the previous decision, so the pending bit of code shows
    // it too until the comparator resolves; the DAC sees that as a short step
    // long before the next strobe.

    logic [6:0] below;

    assign below   = (|trial) ? trial - 7'd1 : 7'd0;
    assign code    = {7{alc}} & (kept | below | (pending & {7{cmp}}));
    assign half    = alc & busy;
    assign done    = finished;
    assign gain_sw = gain & ~busy;

endmodule
