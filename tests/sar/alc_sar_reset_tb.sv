// ============================================================================
// alc_sar_reset_tb.sv  Unknown outputs of the ALC search logic after reset
// ============================================================================

`timescale 1ns/1ps

module alc_sar_reset_tb;

    localparam real PERIOD = 1000.0;

    // Every flop of the design starts unknown. GAIN and CMP are held high and
    // ALC is on, so that no gate of the outputs can hide an unknown flop.
    // RST_N falls after time 0, so its edge cannot race the simulator's start.
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       alc   = 1'b1;
    logic       gain  = 1'b1;
    logic       cmp   = 1'b1;
    logic [6:0] code;
    logic       half;
    logic       done;
    logic       strobe;
    logic       gain_sw;

    alc_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .alc     (alc),
        .gain    (gain),
        .cmp     (cmp),
        .code    (code),
        .half    (half),
        .done    (done),
        .strobe  (strobe),
        .gain_sw (gain_sw)
    );

    initial begin
        #(PERIOD / 2.0);
        forever #(PERIOD / 2.0) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    // A bit counts once if it is X or Z at any sample, with clk high or low.

    logic [10:0] unknown = 11'd0;

    task automatic sample;
        logic [10:0] outputs;
        integer      bit_index;
        outputs = {gain_sw, strobe, done, half, code};
        for (bit_index = 0; bit_index < 11; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    task automatic sample_period;
        @(posedge clk);
        #(PERIOD / 4.0);
        sample();
        @(negedge clk);
        #(PERIOD / 4.0);
        sample();
    endtask

    // ------------------------------------------------------------------------
    // Reset, then release with START low
    // ------------------------------------------------------------------------

    initial begin
        #(PERIOD / 10.0);
        rst_n = 1'b0;

        // at once, before any clk edge, and in the first high phase of clk
        #(PERIOD / 10.0);
        sample();
        @(posedge clk);
        #(PERIOD / 4.0);
        sample();

        // held, with clk running
        repeat (3) @(posedge clk);
        repeat (2) sample_period();

        @(negedge clk);
        #(PERIOD / 4.0);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        repeat (2) sample_period();

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
