// ============================================================================
// alc_sar_tb.sv  Self-checking testbench of the ALC search logic
// ============================================================================

`timescale 1ns/1ps

module alc_sar_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real PERIOD       = 1000.0;          // clk, 1 MHz
    localparam real FIRST_EDGE   = 500.0;           // first rising clk edge
    localparam real START_PERIOD = 1000.0 / 1.01;   // START's own domain
    localparam real LSB_NA       = 62.5;
    localparam real HALF_NA      = 31.25;
    localparam real RF_KOHM      = 100.0;
    localparam real SETTLE_NS    = 200.0;           // front end, 2.5 MHz
    localparam real DONE_LIMIT   = 11.0 * PERIOD;

    // ------------------------------------------------------------------------
    // Design
    // ------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       alc   = 1'b1;
    logic       gain  = 1'b0;
    logic       cmp   = 1'b0;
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

    // RST_N falls just after time 0, so the design's reset cannot race the
    // simulator's start.
    real reset_fall = -1.0;

    initial begin
        #1.0;
        reset_fall = $realtime;
        rst_n      = 1'b0;
    end

    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // Gain moves at a rate unrelated to clk, so it also changes in searches.
    logic gain_running = 1'b1;

    initial
        while (gain_running) begin
            #3700.0;
            gain = ~gain;
        end

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    integer failures = 0;
    string  section  = "start-up";

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 40)
            $display("FAIL at %0.3f ns (%s): %s", $realtime, section, message);
    endtask

    // ------------------------------------------------------------------------
    // Front end, DAC and comparator
    // ------------------------------------------------------------------------
    // OUT - IN = Rf (I_ambient - I_dac). The front end is settled well before
    // the strobe, so the comparator sees the DAC setting of the trial that
    // the strobe ends, never the one that the same clk edge begins.

    real        ambient_na       = 0.0;
    real        comparator_delay = 2.0;
    integer     flip_strobe      = 0;
    integer     strobe_index     = 0;
    integer     tie_seed         = 7;
    logic [6:0] code_settled;
    logic       half_settled;

    assign #(SETTLE_NS) code_settled = code;
    assign #(SETTLE_NS) half_settled = half;

    function automatic real out_minus_in_mv(input real ambient, input logic [6:0] dac_code,
                                            input logic dac_half);
        real dac_na;
        dac_na = dac_code * LSB_NA + (dac_half ? HALF_NA : 0.0);
        return RF_KOHM * (ambient - dac_na) * 1.0e-3;
    endfunction

    always @(posedge strobe) begin : comparator
        real  difference;
        logic decision;
        difference = out_minus_in_mv(ambient_na, code_settled, half_settled);
        if (difference > 0.0)
            decision = 1'b1;
        else if (difference < 0.0)
            decision = 1'b0;
        else
            decision = $random(tie_seed);
        strobe_index = strobe_index + 1;
        if (strobe_index == flip_strobe)
            decision = ~decision;
        cmp <= #(comparator_delay) decision;
    end

    // ------------------------------------------------------------------------
    // Expected codes
    // ------------------------------------------------------------------------

    // Lowest and highest correct code; they differ only on an edge.
    function automatic integer ideal_low(input real ambient);
        integer c;
        ideal_low = 0;
        for (c = 0; c < 128; c = c + 1)
            if (c * LSB_NA - HALF_NA < ambient)
                ideal_low = c;
    endfunction

    function automatic integer ideal_high(input real ambient);
        integer c;
        ideal_high = 0;
        for (c = 0; c < 128; c = c + 1)
            if (c * LSB_NA - HALF_NA <= ambient)
                ideal_high = c;
    endfunction

    // A search whose decision at one trial is inverted
    function automatic integer flipped_code(input real ambient, input integer flip_bit);
        integer k;
        integer trial;
        logic   keep;
        flipped_code = 0;
        for (k = 6; k >= 0; k = k - 1) begin
            trial = flipped_code | (1 << k);
            keep  = ambient > trial * LSB_NA - HALF_NA;
            if (k == flip_bit)
                keep = ~keep;
            if (keep)
                flipped_code = trial;
        end
    endfunction

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    integer strobe_rises = 0;
    integer half_rises   = 0;
    integer done_rises   = 0;
    real    done_time    = 0.0;
    real    strobe_time  = -1.0;
    real    alc_fall     = -1.0;

    function automatic logic at_clk_edge(input real time_ns, input real slack_ns);
        real since;
        since = time_ns - FIRST_EDGE;
        if (since < 0.0)
            return 1'b0;
        since = since - PERIOD * $floor(since / PERIOD);
        return since <= slack_ns + 1.0e-4;
    endfunction

    always @(posedge strobe) begin
        strobe_rises = strobe_rises + 1;
        strobe_time  = $realtime;
        if (!at_clk_edge($realtime, 0.0))
            fail("strobe rises away from a rising clk edge");
        if (!alc)
            fail("strobe rises with ALC low");
        if (!rst_n)
            fail("strobe rises with RST_N low");
    end

    always @(posedge half) half_rises = half_rises + 1;

    always @(posedge done) begin
        done_rises = done_rises + 1;
        done_time  = $realtime;
    end

    // The DAC code moves just after a rising clk edge, at once when ALC or
    // RST_N falls, or in its pending bit when the comparator resolves.
    logic [6:0] code_before = 7'd0;

    always @(code) begin : code_timing
        logic [6:0] changed;
        real        now;
        now     = $realtime;
        changed = code ^ code_before;
        if (!at_clk_edge(now, 1.0) && now != alc_fall && now != reset_fall) begin
            if ($countones(changed) != 1)
                fail($sformatf("code %b -> %b between clk edges", code_before, code));
            else if ((code & changed) != (cmp ? changed : 7'd0))
                fail($sformatf("code bit %b does not follow cmp", changed));
            else if (now - strobe_time > comparator_delay + 1.0e-3 || now < strobe_time)
                fail($sformatf("code %b -> %b away from a comparator decision",
                               code_before, code));
        end
        code_before = code;
    end

    // The gain switch stays at 100 kOhm for a search and follows GAIN otherwise.
    always @(gain or gain_sw or half or alc or rst_n) begin
        #0.001;
        if (gain_sw !== (gain & ~half))
            fail($sformatf("gain_sw %b with gain %b and half %b", gain_sw, gain, half));
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // 101 periods of START's domain are 100 of clk, so its edges fall at 101
    // phases of clk, 9.9 ns apart.
    logic   start_clk    = 1'b0;
    integer start_cycles = 0;

    initial begin
        #(START_PERIOD * 0.37);
        forever #(START_PERIOD / 2.0) start_clk = ~start_clk;
    end

    always @(posedge start_clk) start_cycles = start_cycles + 1;

    task automatic wait_clk_edges(input integer edges, input real after_ns);
        repeat (edges) @(posedge clk);
        #(after_ns);
    endtask

    task automatic pulse_start(input real width_ns);
        start = 1'b1;
        #(width_ns);
        start = 1'b0;
    endtask

    // Waits for DONE, up to limit_ns from the start time given.
    task automatic wait_done(input real start_time, input integer rises_before, input real limit_ns,
                             output logic seen);
        while (done_rises == rises_before && $realtime < start_time + limit_ns + PERIOD)
            #(PERIOD / 10.0);
        seen = done_rises != rises_before;
    endtask

    // One search from idle. START rises now, and the result is checked.
    task automatic search(input real ambient, input real width_ns, input integer flip_bit,
                          input string label);
        real    start_time;
        integer strobes_before;
        integer halves_before;
        integer dones_before;
        integer low;
        integer high;
        logic   seen;
        logic [6:0] result;

        ambient_na     = ambient;
        flip_strobe    = (flip_bit >= 0) ? 7 - flip_bit : 0;
        strobe_index   = 0;
        strobes_before = strobe_rises;
        halves_before  = half_rises;
        dones_before   = done_rises;
        start_time     = $realtime;

        fork
            pulse_start(width_ns);
        join_none
        wait_done(start_time, dones_before, DONE_LIMIT, seen);

        if (!seen)
            fail($sformatf("%s: no DONE", label));
        else if (done_time - start_time > DONE_LIMIT + 1.0e-3)
            fail($sformatf("%s: DONE %0.3f ns after START", label, done_time - start_time));
        if (half_rises - halves_before != 1)
            fail($sformatf("%s: %0d searches for one START", label, half_rises - halves_before));
        if (strobe_rises - strobes_before != 7)
            fail($sformatf("%s: %0d strobes", label, strobe_rises - strobes_before));

        #1.0;
        result = code;
        if (half !== 1'b0)
            fail($sformatf("%s: half high after DONE", label));
        if (flip_bit >= 0) begin
            low  = flipped_code(ambient, flip_bit);
            high = low;
        end else begin
            low  = ideal_low(ambient);
            high = ideal_high(ambient);
        end
        if (result < low || result > high)
            fail($sformatf("%s: code %0d at %0.3f nA, expected %0d to %0d",
                           label, result, ambient, low, high));

        // The result is held and the strobe stays quiet.
        strobes_before = strobe_rises;
        #(2.5 * PERIOD);
        if (code !== result || done !== 1'b1 || strobe_rises != strobes_before)
            fail($sformatf("%s: result not held after DONE", label));
        flip_strobe = 0;
    endtask

    // START while a search runs or has just ended. The last DONE must come
    // from a search of the new ambient current within 11 periods.
    task automatic restart(input real ambient, input real width_ns, input string label);
        real    start_time;
        integer low;
        integer high;

        ambient_na = ambient;
        start_time = $realtime;
        fork
            pulse_start(width_ns);
        join_none
        #(DONE_LIMIT + 1.0e-3);
        low  = ideal_low(ambient);
        high = ideal_high(ambient);
        if (done !== 1'b1 || done_time <= start_time)
            fail($sformatf("%s: no DONE after the second START", label));
        else if (code < low || code > high)
            fail($sformatf("%s: code %0d, expected %0d to %0d", label, code, low, high));
        #(2.0 * PERIOD);
        if (done !== 1'b1 || half !== 1'b0)
            fail($sformatf("%s: more than one search after the second START", label));
    endtask

    task automatic reset_release;
        #(3.3 * PERIOD);
        rst_n = 1'b1;
        #(3.0 * PERIOD);
    endtask

    task automatic check_reset_values(input string label);
        if (code !== 7'd0 || half !== 1'b0 || done !== 1'b0 || strobe !== 1'b0
            || gain_sw !== gain)
            fail($sformatf("%s: outputs code %b half %b done %b strobe %b gain_sw %b in reset",
                           label, code, half, done, strobe, gain_sw));
    endtask

    // No search may start on its own within the time of a whole search.
    task automatic check_quiet(input string label);
        integer halves_before;
        integer dones_before;
        halves_before = half_rises;
        dones_before  = done_rises;
        #(14.0 * PERIOD);
        if (half_rises != halves_before || done_rises != dones_before)
            fail($sformatf("%s: a search ran with no START", label));
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------

    integer c;
    integer k;
    integer n;
    integer state;
    integer phase_hits [0:49];
    integer empty_phases;
    real    delays [0:1];
    real    offsets [0:6];
    real    phase;
    real    width;
    real    ambient;
    integer strobes_before;
    integer dones_before;

    initial begin
        delays[0] = 2.0;
        delays[1] = 40.0;

        // Reset at power-up
        section = "power-up";
        #(2.2 * PERIOD);
        check_reset_values("power-up");
        reset_release();
        check_reset_values("after release");

        // Ambient currents on and between code edges
        for (n = 0; n < 2; n = n + 1) begin
            comparator_delay = delays[n];
            section = $sformatf("ambient sweep, cmp after %0.0f ns", comparator_delay);
            for (c = 0; c < 128; c = c + 1) begin
                wait_clk_edges(1, 137.0 + 5.0 * c);
                search(c * LSB_NA + HALF_NA, 50.0, -1, $sformatf("on edge %0d", c));
                wait_clk_edges(1, 611.0);
                search((c + 1) * LSB_NA, 50.0, -1, $sformatf("on code %0d", c + 1));
            end
            search(0.0, 50.0, -1, "no ambient");
            search(1.0, 50.0, -1, "1 nA");
            search(7940.0, 50.0, -1, "7.94 uA");
            search(20000.0, 50.0, -1, "20 uA");
        end
        comparator_delay = 2.0;

        // A wrong decision at each trial
        section = "comparator error";
        for (n = 0; n < 2; n = n + 1) begin
            comparator_delay = delays[n];
            for (k = 0; k < 7; k = k + 1)
                for (c = 0; c < 7; c = c + 1) begin
                    ambient = 100.0 + 1250.0 * c + 17.0 * k;
                    wait_clk_edges(1, 300.0);
                    search(ambient, 50.0, k, $sformatf("bit %0d flipped at %0.1f nA", k, ambient));
                end
        end
        comparator_delay = 2.0;

        // START pulses of one period and of 50 ns from a 1.01 MHz domain
        for (n = 0; n < 2; n = n + 1) begin
            section = n ? "50 ns START from 1.01 MHz" : "one-period START from 1.01 MHz";
            width   = n ? 50.0 : START_PERIOD;
            foreach (phase_hits[c]) phase_hits[c] = 0;
            for (c = 0; c < 202; c = c + 1) begin
                @(posedge start_clk);
                while (start_cycles % 101 != (37 * c) % 101)
                    @(posedge start_clk);
                phase = $realtime - FIRST_EDGE;
                phase = phase - PERIOD * $floor(phase / PERIOD);
                phase_hits[$rtoi(phase / (PERIOD / 50.0))] += 1;
                comparator_delay = delays[c % 2];
                search(1000.0 + 29.0 * c, width, -1, $sformatf("phase %0.3f ns", phase));
            end
            empty_phases = 0;
            foreach (phase_hits[c]) if (phase_hits[c] == 0) empty_phases += 1;
            if (empty_phases != 0)
                fail($sformatf("%0d of 50 phase phase_hits never hit", empty_phases));
        end
        comparator_delay = 2.0;

        // START just after, just before and on a clk edge
        section = "START near a clk edge";
        offsets[0] = 0.001;
        offsets[1] = 0.5;
        offsets[2] = 2.0;
        offsets[3] = -0.001;
        offsets[4] = -0.5;
        offsets[5] = 0.0;
        offsets[6] = 999.999;
        foreach (offsets[k]) begin
            @(posedge clk);
            #(PERIOD + offsets[k]);
            search(3333.0, 50.0, -1, $sformatf("%0.3f ns from an edge", offsets[k]));
            @(posedge clk);
            #(PERIOD + offsets[k]);
            search(4444.0, PERIOD, -1, $sformatf("one period, %0.3f ns from an edge", offsets[k]));
        end

        // START during a search: in each trial, in the last decision and after DONE
        section = "START during a search";
        for (state = 0; state < 9; state = state + 1) begin
            wait_clk_edges(1, 300.0);
            ambient_na = 6000.0;
            fork
                pulse_start(50.0);
            join_none
            wait_clk_edges(3 + state, 300.0);
            restart(1234.0 + 100.0 * state, state % 2 ? PERIOD : 50.0,
                    $sformatf("restart %0d periods into the search", state));
        end

        // A second START before the first search has begun is merged with it
        section = "merged START";
        wait_clk_edges(1, 300.0);
        ambient_na   = 2500.0;
        strobe_index = 0;
        fork
            pulse_start(50.0);
        join_none
        #(1.5 * PERIOD);
        fork
            pulse_start(50.0);
        join_none
        dones_before = done_rises;
        #(13.0 * PERIOD);
        if (done_rises - dones_before != 1 || done !== 1'b1)
            fail("two close STARTs did not give one search");
        check_quiet("merged START");

        // RST_N in every state
        // 0 idle, 1 capture, 2 and 3 synchroniser stages, 4 to 10 trials,
        // 11 the last decision, 12 done
        section = "RST_N in every state";
        for (state = 0; state < 13; state = state + 1) begin
            wait_clk_edges(1, 300.0);
            ambient_na = 5555.0;
            if (state > 0)
                fork
                    pulse_start(state == 1 ? 100.0 : 50.0);
                join_none
            if (state > 1)
                wait_clk_edges(state - 1, 200.0);
            else
                #(100.0);
            strobes_before = strobe_rises;
            reset_fall = $realtime;
            rst_n = 1'b0;
            #0.001;
            check_reset_values($sformatf("state %0d at once", state));
            #(2.0 * PERIOD);
            check_reset_values($sformatf("state %0d held", state));
            if (strobe_rises != strobes_before)
                fail($sformatf("state %0d: strobe in reset", state));
            reset_release();
            check_reset_values($sformatf("state %0d after release", state));
            check_quiet($sformatf("state %0d", state));
            check_reset_values($sformatf("state %0d after 14 periods", state));
            wait_clk_edges(1, 450.0);
            search(777.0 + 211.0 * state, 50.0, -1, $sformatf("search after reset in state %0d", state));
        end

        // ALC low in a search and after DONE, and START while ALC is low
        section = "ALC low";
        for (state = 0; state < 9; state = state + 1) begin
            wait_clk_edges(1, 300.0);
            ambient_na = 4321.0;
            fork
                pulse_start(50.0);
            join_none
            wait_clk_edges(3 + state, 300.0 + 40.0 * state);
            strobes_before = strobe_rises;
            alc_fall = $realtime;
            alc = 1'b0;
            #0.001;
            if (code !== 7'd0 || half !== 1'b0 || done !== 1'b0)
                fail($sformatf("state %0d: code %b half %b done %b with ALC low",
                               state, code, half, done));
            #(2.0 * PERIOD);
            fork
                pulse_start(50.0);
            join_none
            #(14.0 * PERIOD);
            if (code !== 7'd0 || half !== 1'b0 || done !== 1'b0 || strobe_rises != strobes_before)
                fail($sformatf("state %0d: search with ALC low", state));
            alc = 1'b1;
            check_quiet($sformatf("ALC high after state %0d", state));
            wait_clk_edges(1, 250.0);
            search(2222.0 + 300.0 * state, 50.0, -1, $sformatf("search after ALC low in state %0d", state));
        end

        // ALC low between a clk edge and the strobe's falling edge
        wait_clk_edges(1, 300.0);
        fork
            pulse_start(50.0);
        join_none
        wait_clk_edges(6, 100.0);
        alc_fall = $realtime;
        alc = 1'b0;
        #(5.0 * PERIOD);
        alc = 1'b1;
        check_quiet("ALC low in a strobe's high phase");
        wait_clk_edges(1, 250.0);
        search(3000.0, 50.0, -1, "search after ALC low in a strobe");

        gain_running = 1'b0;
        $display("failures = %0d", failures);
        $finish;
    end

    // Watchdog
    initial begin
        #(60.0e6);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
