// Cavot trim search testbench

`timescale 1ns/1ps

module cavot_trim_tb;

    localparam real REF_PERIOD_NS = 32.0;
    localparam int  DONE_TIMEOUT  = 100;
    localparam real PERIODS_MIN   = 62.0;
    localparam real PERIODS_MAX   = 63.0;
    localparam int  EDGE_PHASES   = 8;
    localparam int  TABLE_RUNS    = 32;
    localparam real MHZ_PER_COUNT = 15.625;
    localparam int  FAST_ABOVE    = 33;
    localparam int  LOST_BELOW    = 12;
    localparam int  VALID_LOW     = 29;
    localparam int  VALID_HIGH    = 35;
    localparam int  CORNERS       = 5;

    logic       CLK_REF = 1'b0;
    logic       RST_N   = 1'b0;
    logic       START   = 1'b0;
    logic       VCO_CLK = 1'b1;
    logic [3:0] TRIM;
    logic       DONE;
    logic       VALID;

    cavot_trim dut (
        .CLK_REF (CLK_REF),
        .RST_N   (RST_N),
        .START   (START),
        .VCO_CLK (VCO_CLK),
        .TRIM    (TRIM),
        .DONE    (DONE),
        .VALID   (VALID)
    );

    // behavioural VCO settings
    // A frequency at or below zero holds VCO_CLK at stop_level. Above lost_mhz the
    // output converter divides the ring by edge_divisor, and passes nothing if it is 0.
    real  vco_base_mhz = 0.0;
    real  vco_step     = 0.08;
    real  lost_mhz     = 0.0;
    int   edge_divisor = 8;
    logic stop_level   = 1'b1;
    bit   vco_measured = 1'b0;
    real  vco_table [16];

    // measured code tables, MHz at VCONT 0.6 V for codes 0000 to 1111
    // f(OUT_I) of the whole circuit with the extracted ring (other blocks schematic), one 60 ns
    // transient a code at 20 ps with device bypass (bench::code_job), run through signoff sim
    // at each locked corner on commit b2cf974. A 0.0 marks a code whose OUT_I had no steady
    // clock in that run (ff_cold code 15, ff_hot codes 13 to 15, where OUT_I stayed low), so
    // the behavioural VCO holds VCO_CLK low there. The search visits none of them.
    string corner_names [CORNERS] = '{"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"};
    real   measured_mhz [CORNERS][16] = '{
        // tt
        '{346.33, 377.95, 411.14, 444.42, 476.99, 508.46, 538.66, 567.62,
          595.58, 622.51, 648.46, 673.79, 698.31, 722.37, 745.74, 769.15},
        // ss_cold
        '{226.50, 232.85, 240.53, 249.84, 261.32, 275.56, 293.51, 314.25,
          338.50, 363.12, 387.31, 410.72, 433.11, 454.50, 474.98, 494.20},
        // ss_hot
        '{259.46, 269.02, 279.87, 292.02, 305.38, 319.89, 335.32, 351.50,
          368.12, 384.96, 401.78, 418.44, 434.84, 450.93, 466.62, 481.91},
        // ff_cold
        '{488.34, 550.34, 607.30, 659.81, 709.00, 755.57, 799.83, 842.73,
          885.29, 926.12, 967.26, 1007.59, 1047.72, 1088.72, 1129.53, 0.0},
        // ff_hot
        '{442.04, 480.33, 517.92, 554.52, 590.23, 625.11, 659.15, 692.75,
          725.99, 759.08, 792.09, 824.99, 858.32, 0.0, 0.0, 0.0}};

    // ring phase controls
    bit   vco_align         = 1'b0;
    real  vco_delay_ns      = 0.0;
    real  check_delay_ns    = 0.0;
    bit   check_delay_armed = 1'b0;
    bit   phase_draws       = 1'b0;
    real  phase_span_ns     = 0.0;
    int   phase_seed        = 1;

    int  failures        = 0;
    int  unknown_outputs = 0;
    bit  watch_unknowns  = 1'b0;
    real done_time       = -1.0;
    int  highest_count   = 0;
    int  count_moves     = 0;

    function automatic real ring_mhz(input logic [3:0] code);
        int level;
        level = $isunknown(code) ? 0 : int'(code);
        if (vco_measured)
            return vco_table[level];
        if (vco_base_mhz <= 0.0)
            return 0.0;
        return vco_base_mhz * ((1.0 + vco_step) ** level);
    endfunction

    function automatic real output_mhz(input logic [3:0] code);
        real ring;
        ring = ring_mhz(code);
        if ((lost_mhz > 0.0) && (ring > lost_mhz))
            return (edge_divisor > 0) ? ring / edge_divisor : 0.0;
        return ring;
    endfunction

    // read a window count one low or one high
    function automatic int count_read(input real mhz, input bit high);
        real exact;
        int  count;
        exact = mhz / MHZ_PER_COUNT;
        count = int'(high ? $ceil(exact) : $floor(exact));
        return (count > 127) ? 127 : count;
    endfunction

    function automatic bit judged_fast(input int count);
        return (count > FAST_ABOVE) || (count < LOST_BELOW);
    endfunction

    function automatic bit judged_valid(input int count);
        return (count >= VALID_LOW) && (count <= VALID_HIGH);
    endfunction

    // codes the search can end on at the loaded table
    // Each trial follows both readings of its count, as the search would at some window phase.
    function automatic logic [15:0] landing_codes();
        logic [15:0] codes, next;
        int          trial;
        bit          fast_low, fast_high;
        codes = 16'b1;
        for (int position = 3; position >= 0; position--) begin
            next = 16'b0;
            for (int code = 0; code < 16; code++)
                if (codes[code]) begin
                    trial     = code | (1 << position);
                    fast_low  = judged_fast(count_read(vco_table[trial], 1'b0));
                    fast_high = judged_fast(count_read(vco_table[trial], 1'b1));
                    if (fast_low || fast_high)
                        next[code] = 1'b1;
                    if (!fast_low || !fast_high)
                        next[trial] = 1'b1;
                end
            codes = next;
        end
        return codes;
    endfunction

    function automatic string code_list(input logic [15:0] codes);
        string text;
        text = "";
        for (int code = 0; code < 16; code++)
            if (codes[code])
                text = {text, (text == "") ? "" : " ", $sformatf("%b", code[3:0])};
        return text;
    endfunction

    function automatic int unknown_bits();
        int total;
        logic [5:0] outputs;
        outputs = {TRIM, DONE, VALID};
        total = 0;
        for (int i = 0; i < 6; i++)
            if ($isunknown(outputs[i]))
                total++;
        return total;
    endfunction

    // bench reference clock
    always #(REF_PERIOD_NS / 2.0) CLK_REF = ~CLK_REF;

    // behavioural VCO
    // vco_align restarts VCO_CLK with a rising edge at the next CLK_REF rising edge, and
    // vco_delay_ns stretches the next half period once. Both only delay edges, so the ring
    // never gives a short pulse.
    initial
        forever begin
            real frequency, stretch;
            if (vco_align) begin
                @(posedge CLK_REF);
                vco_align = 1'b0;
                VCO_CLK = 1'b1;
            end
            frequency = output_mhz(TRIM);
            stretch = vco_delay_ns;
            vco_delay_ns = 0.0;
            if (frequency <= 0.0) begin
                VCO_CLK = stop_level;
                #1.0;
            end else begin
                #(500.0 / frequency + stretch) VCO_CLK = ~VCO_CLK;
            end
        end

    // delay the ring in the settling period of the final check, which sets the phase of
    // VCO/4 against that check's window
    always @(negedge CLK_REF)
        if (check_delay_armed && dut.busy && (dut.probe == 4'b0000) && (dut.phase == 4'd0)) begin
            vco_delay_ns = check_delay_ns;
            check_delay_armed = 1'b0;
        end

    // delay the ring once the count of each step is sampled, by a draw from a fixed seed
    // Draws across one VCO/4 period of the slowest code let each window meet every phase, and
    // the same seed repeats every run exactly.
    always @(negedge CLK_REF)
        if (phase_draws && dut.busy && (dut.phase == 4'd11))
            vco_delay_ns = phase_span_ns * $dist_uniform(phase_seed, 0, 999) / 1000.0;

    // record DONE and the counts read by the search
    always @(posedge DONE)
        done_time = $realtime;

    always @(posedge CLK_REF)
        if (dut.busy && (dut.phase == 4'd11) && (int'(dut.count_sample) > highest_count))
            highest_count = int'(dut.count_sample);

    always @(dut.count)
        count_moves++;

    // count unknown outputs once reset has been released
    always @(negedge CLK_REF)
        if (watch_unknowns)
            unknown_outputs += unknown_bits();

    task automatic fail(input string message);
        failures++;
        $display("  FAIL: %s", message);
    endtask

    task automatic set_vco(input real base_mhz, input real step, input real lost,
                           input int divisor);
        vco_measured = 1'b0;
        vco_base_mhz = base_mhz;
        vco_step     = step;
        lost_mhz     = lost;
        edge_divisor = divisor;
    endtask

    // reset the logic and restart the ring on CLK_REF
    task automatic restart();
        @(negedge CLK_REF);
        RST_N = 1'b0;
        repeat (2) @(posedge CLK_REF);
        #1.0;
        RST_N = 1'b1;
        vco_align = 1'b1;
        repeat (4) @(posedge CLK_REF);
    endtask

    // pulse START away from the CLK_REF edges
    task automatic pulse_start(output real start_time);
        @(negedge CLK_REF);
        #7.3;
        START      = 1'b1;
        start_time = $realtime;
        #100.0;
        START = 1'b0;
    endtask

    // wait for DONE, counting periods
    task automatic wait_done(input real start_time, output bit seen, output real periods);
        seen    = 1'b0;
        periods = 0.0;
        for (int i = 0; (i < DONE_TIMEOUT) && !seen; i++) begin
            @(posedge CLK_REF);
            #1.0;
            if (done_time >= start_time)
                seen = 1'b1;
        end
        if (seen)
            periods = (done_time - start_time) / REF_PERIOD_NS;
    endtask

    // check that the code and the window count hold after DONE
    task automatic check_hold(input logic [3:0] code);
        @(posedge CLK_REF);
        count_moves = 0;
        repeat (20) begin
            @(posedge CLK_REF);
            if (TRIM !== code || DONE !== 1'b1)
                fail($sformatf("code or DONE moved after DONE (trim %b, done %b)", TRIM, DONE));
        end
        if (count_moves != 0)
            fail($sformatf("window count moved %0d times after DONE", count_moves));
    endtask

    // START against CLK_REF: after a reset, a pulse of width_ns that begins 3 ns after a
    // CLK_REF rising edge, and whether a search follows
    task automatic run_start_pulse(input string name, input real width_ns,
                                   input bit expect_search);
        real start_time, periods;
        bit  seen;
        int  failures_before;

        failures_before = failures;
        restart();
        @(posedge CLK_REF);
        #3.0;
        START      = 1'b1;
        start_time = $realtime;
        #(width_ns);
        START = 1'b0;
        wait_done(start_time, seen, periods);
        if (seen != expect_search)
            fail($sformatf("a %0.1f ns START pulse %s a search", width_ns,
                           seen ? "started" : "did not start"));
        if (expect_search && TRIM !== 4'b0101)
            fail($sformatf("trim %b, expected 0101", TRIM));
        if (!expect_search && (TRIM !== 4'b0000 || DONE !== 1'b0))
            fail($sformatf("trim %b, done %b without a search", TRIM, DONE));
        $display("case %s: trim %b, done %b, valid %b, %0.2f periods, %s",
                 name, TRIM, DONE, VALID, periods,
                 (failures == failures_before) ? "pass" : "FAIL");
    endtask

    // run one search and judge it
    task automatic run_search(input string name, input logic [3:0] expected_trim,
                              input logic expected_valid, input int expected_highest);
        real start_time, periods, landed_mhz;
        bit  seen;
        int  failures_before;

        failures_before = failures;
        highest_count   = 0;
        pulse_start(start_time);

        #(4.0 * REF_PERIOD_NS - 100.0);
        if (TRIM !== 4'b1000 || DONE !== 1'b0 || VALID !== 1'b0)
            fail($sformatf("search did not start from 1000 (trim %b, done %b, valid %b)",
                           TRIM, DONE, VALID));

        wait_done(start_time, seen, periods);
        landed_mhz = ring_mhz(TRIM);
        if (!seen)
            fail($sformatf("DONE not seen within %0d periods", DONE_TIMEOUT));
        else if (periods < PERIODS_MIN || periods > PERIODS_MAX)
            fail($sformatf("search took %0.2f periods", periods));
        if (TRIM !== expected_trim)
            fail($sformatf("trim %b, expected %b", TRIM, expected_trim));
        if (VALID !== expected_valid)
            fail($sformatf("valid %b, expected %b", VALID, expected_valid));
        if (expected_valid && (landed_mhz < 460.0 || landed_mhz > 540.0))
            fail($sformatf("landed at %0.1f MHz, outside 500 MHz +-8%%", landed_mhz));
        if ((expected_highest >= 0) && (highest_count != expected_highest))
            fail($sformatf("highest count %0d, expected %0d", highest_count, expected_highest));
        if (seen)
            check_hold(TRIM);

        $display("case %s: trim %b, done %b, valid %b, %0.2f periods, ring %0.1f MHz, %s",
                 name, TRIM, DONE, VALID, periods, landed_mhz,
                 (failures == failures_before) ? "pass" : "FAIL");
    endtask

    // run one search at each of EDGE_PHASES ring phases and judge VALID
    // Each search follows a reset and a restart of the ring, so that it does not depend on
    // the cases before it. The phases then step through one VCO/4 period at the final check.
    task automatic run_valid_edge(input string name, input real final_mhz,
                                  input logic [3:0] final_code, input logic expected_valid);
        real   start_time, periods, divided_ns;
        bit    seen;
        int    failures_before;
        string counts, valids;

        failures_before = failures;
        counts = "";
        valids = "";
        set_vco(final_mhz / ((1.0 + 0.08) ** int'(final_code)), 0.08, 0.0, 8);
        divided_ns = 4000.0 / final_mhz;
        for (int phase = 0; phase < EDGE_PHASES; phase++) begin
            // reset, restart the ring on CLK_REF and arm this phase's delay
            restart();
            check_delay_ns = divided_ns * phase / EDGE_PHASES;
            check_delay_armed = 1'b1;

            pulse_start(start_time);
            wait_done(start_time, seen, periods);
            if (!seen) begin
                fail($sformatf("phase %0d: DONE not seen within %0d periods", phase, DONE_TIMEOUT));
            end else begin
                if (TRIM !== final_code)
                    fail($sformatf("phase %0d: trim %b, expected %b", phase, TRIM, final_code));
                if (VALID !== expected_valid)
                    fail($sformatf("phase %0d: valid %b with check count %0d, expected %b",
                                   phase, VALID, dut.count_sample, expected_valid));
            end
            counts = {counts, $sformatf(" %0d", dut.count_sample)};
            valids = {valids, $sformatf("%b", VALID)};
        end

        $display("case %s: %0.1f MHz at code %b, check counts%s, valid %s, %s",
                 name, ring_mhz(final_code), final_code, counts, valids,
                 (failures == failures_before) ? "pass" : "FAIL");
    endtask

    // run the search on one corner's measured table TABLE_RUNS times
    // Every landing must be a code that the counts can lead to, with a VALID that its check
    // count can give, and within 500 MHz +-8% whenever the table has a code there.
    task automatic run_measured(input int corner);
        real         start_time, periods, landed_mhz, slowest_mhz;
        bit          seen, reachable;
        int          failures_before, valid_runs;
        int          landings [16];
        logic [15:0] expected;
        string       landed;

        failures_before = failures;
        valid_runs = 0;
        set_vco(0.0, 0.08, 0.0, 8);
        stop_level = 1'b0;
        for (int code = 0; code < 16; code++) begin
            vco_table[code] = measured_mhz[corner][code];
            landings[code] = 0;
        end
        vco_measured = 1'b1;
        expected = landing_codes();
        reachable   = 1'b0;
        slowest_mhz = 0.0;
        for (int code = 0; code < 16; code++) begin
            if (vco_table[code] >= 460.0 && vco_table[code] <= 540.0)
                reachable = 1'b1;
            if (vco_table[code] > 0.0 && (slowest_mhz == 0.0 || vco_table[code] < slowest_mhz))
                slowest_mhz = vco_table[code];
        end
        phase_span_ns = 4000.0 / slowest_mhz;
        phase_seed    = corner + 1;

        for (int run = 0; run < TABLE_RUNS; run++) begin
            // reset, restart the ring on CLK_REF and draw ring delays for this run
            restart();
            vco_delay_ns = phase_span_ns * $dist_uniform(phase_seed, 0, 999) / 1000.0;
            phase_draws = 1'b1;

            pulse_start(start_time);
            wait_done(start_time, seen, periods);
            phase_draws = 1'b0;
            if (seen && !$isunknown(TRIM))
                landings[TRIM]++;
            if (seen && VALID === 1'b1)
                valid_runs++;
            if (!seen) begin
                fail($sformatf("run %0d: DONE not seen within %0d periods", run, DONE_TIMEOUT));
            end else if ($isunknown(TRIM) || !expected[TRIM]) begin
                fail($sformatf("run %0d: trim %b, which no count reading leads to", run, TRIM));
            end else begin
                landed_mhz = vco_table[TRIM];
                if (periods < PERIODS_MIN || periods > PERIODS_MAX)
                    fail($sformatf("run %0d: search took %0.2f periods", run, periods));
                if (VALID !== judged_valid(count_read(landed_mhz, 1'b0))
                        && VALID !== judged_valid(count_read(landed_mhz, 1'b1)))
                    fail($sformatf("run %0d: valid %b at %0.1f MHz, which no check count gives",
                                   run, VALID, landed_mhz));
                if (reachable && (landed_mhz < 460.0 || landed_mhz > 540.0))
                    fail($sformatf("run %0d: landed at %0.1f MHz (code %b), outside 500 MHz +-8%%",
                                   run, landed_mhz, TRIM));
                check_hold(TRIM);
            end
        end

        landed = "";
        for (int code = 0; code < 16; code++)
            if (landings[code] > 0)
                landed = {landed, $sformatf(" %b at %0.1f MHz x%0d", code[3:0], vco_table[code],
                                            landings[code])};
        if (!reachable)
            $display("  %s: no code lies within 500 MHz +-8%%, so the landing frequency is not judged",
                     corner_names[corner]);
        $display("case measured_%s: landed%s, expected %s, valid in %0d of %0d runs, %s",
                 corner_names[corner], landed, code_list(expected), valid_runs, TABLE_RUNS,
                 (failures == failures_before) ? "pass" : "FAIL");
    endtask

    initial begin
        int failures_before;
        real start_time, periods;
        bit seen;

        // reset with the ring stopped high
        $display("reset test");
        failures_before = failures;
        set_vco(0.0, 0.08, 0.0, 8);
        stop_level = 1'b1;
        repeat (5) @(posedge CLK_REF);
        #1.0;
        RST_N = 1'b1;
        watch_unknowns = 1'b1;
        #1.0;
        unknown_outputs += unknown_bits();
        repeat (10) @(posedge CLK_REF);
        #1.0;
        if (TRIM !== 4'b0000 || DONE !== 1'b0 || VALID !== 1'b0)
            fail($sformatf("outputs after reset are trim %b, done %b, valid %b", TRIM, DONE, VALID));
        $display("case reset: trim %b, done %b, valid %b, %0d unknown output bits, %s",
                 TRIM, DONE, VALID, unknown_outputs,
                 (failures == failures_before && unknown_outputs == 0) ? "pass" : "FAIL");

        // ordinary landings at process offsets
        set_vco(350.0, 0.08, 0.0, 8);
        run_search("typical_350", 4'b0101, 1'b1, -1);
        set_vco(250.0, 0.08, 0.0, 8);
        run_search("slow_250", 4'b1001, 1'b1, -1);
        set_vco(440.0, 0.08, 0.0, 8);
        run_search("fast_440", 4'b0010, 1'b1, -1);
        set_vco(290.0, 0.119, 0.0, 8);
        run_search("coarse_step_290", 4'b0101, 1'b1, -1);

        // rings the search cannot trim
        stop_level = 1'b0;
        set_vco(0.0, 0.08, 0.0, 8);
        run_search("stopped", 4'b0000, 1'b0, 0);
        set_vco(120.0, 0.08, 0.0, 8);
        run_search("too_slow_at_1111", 4'b1111, 1'b0, -1);
        set_vco(650.0, 0.08, 0.0, 8);
        run_search("too_fast_at_0000", 4'b0000, 1'b0, -1);

        // converter losing edges above 800 MHz
        set_vco(470.0, 0.08, 800.0, 8);
        run_search("edges_lost_some", 4'b0001, 1'b1, -1);
        set_vco(470.0, 0.08, 800.0, 0);
        run_search("edges_lost_all", 4'b0001, 1'b1, -1);

        // count saturation
        set_vco(1200.0, 0.08, 0.0, 8);
        run_search("count_saturates", 4'b0000, 1'b0, 127);

        // START while busy
        $display("start while busy");
        failures_before = failures;
        set_vco(350.0, 0.08, 0.0, 8);
        pulse_start(start_time);
        #900.0;
        START = 1'b1;
        #100.0;
        START = 1'b0;
        #700.0;
        START = 1'b1;
        wait_done(start_time, seen, periods);
        if (!seen || periods < PERIODS_MIN || periods > PERIODS_MAX)
            fail($sformatf("search restarted or stalled (DONE seen %b, %0.2f periods)", seen, periods));
        if (TRIM !== 4'b0101 || VALID !== 1'b1)
            fail($sformatf("trim %b valid %b, expected 0101 and 1", TRIM, VALID));
        repeat (80) @(posedge CLK_REF);
        #1.0;
        if (DONE !== 1'b1 || TRIM !== 4'b0101)
            fail("a START held high through DONE began a new search");
        START = 1'b0;
        $display("case start_while_busy: trim %b, done %b, valid %b, %0.2f periods, %s",
                 TRIM, DONE, VALID, periods, (failures == failures_before) ? "pass" : "FAIL");

        // reset in the middle of a search
        $display("reset during search");
        failures_before = failures;
        pulse_start(start_time);
        #1013.7;
        RST_N = 1'b0;
        #1.0;
        if (TRIM !== 4'b0000 || DONE !== 1'b0 || VALID !== 1'b0)
            fail($sformatf("reset did not clear outputs at once (trim %b, done %b, valid %b)",
                           TRIM, DONE, VALID));
        repeat (3) @(posedge CLK_REF);
        #1.0;
        RST_N = 1'b1;
        repeat (80) @(posedge CLK_REF);
        #1.0;
        if (TRIM !== 4'b0000 || DONE !== 1'b0 || VALID !== 1'b0)
            fail($sformatf("search resumed after reset (trim %b, done %b, valid %b)",
                           TRIM, DONE, VALID));
        $display("case reset_during_search: trim %b, done %b, valid %b, %s",
                 TRIM, DONE, VALID, (failures == failures_before) ? "pass" : "FAIL");
        run_search("after_reset", 4'b0101, 1'b1, -1);

        // START's sampling on CLK_REF, as the datasheet gives it
        // A START already high when reset is released starts nothing.
        $display("START against CLK_REF and reset");
        failures_before = failures;
        START = 1'b1;
        restart();
        start_time = $realtime;
        wait_done(start_time, seen, periods);
        if (seen || TRIM !== 4'b0000 || DONE !== 1'b0)
            fail($sformatf("a START high through reset release started a search (trim %b, done %b)",
                           TRIM, DONE));
        START = 1'b0;
        $display("case start_high_at_reset: trim %b, done %b, valid %b, %s",
                 TRIM, DONE, VALID, (failures == failures_before) ? "pass" : "FAIL");
        // A pulse that falls before the next CLK_REF rising edge is lost; one a period long is seen.
        run_start_pulse("start_pulse_28ns", 28.0, 1'b0);
        run_start_pulse("start_pulse_32ns", 32.0, 1'b1);

        // VALID at the edges of its window of 29 to 35 counts
        // Slow rings end the search at 1111 and fast ones at 0000, so the final code's
        // frequency is the one judged.
        $display("valid window edges, %0d ring phases each", EDGE_PHASES);
        run_valid_edge("valid_low_inside_445", 445.0, 4'b1111, 1'b1);
        run_valid_edge("valid_low_outside_425", 425.0, 4'b1111, 1'b0);
        run_valid_edge("valid_high_inside_555", 555.0, 4'b0000, 1'b1);
        run_valid_edge("valid_high_outside_580", 580.0, 4'b0000, 1'b0);

        // frequencies whose count cannot leave the window at any phase
        run_valid_edge("valid_low_sure_455", 455.0, 4'b1111, 1'b1);
        run_valid_edge("valid_high_sure_545", 545.0, 4'b0000, 1'b1);

        // searches on the measured code tables
        $display("measured code tables, %0d searches each", TABLE_RUNS);
        for (int corner = 0; corner < CORNERS; corner++)
            run_measured(corner);

        // Totals are printed without an equals sign, because the bench script prints the figures.
        $display("checks failed: %0d", failures);
        $display("unknown output bits: %0d", unknown_outputs);
        $finish;
    end

endmodule
