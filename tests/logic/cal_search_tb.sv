// -----------------------------------------------------------------------------
// cal_search_tb.sv - self-checking testbench of cal_search
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_search_tb;

    localparam real HALF_PERIOD = 5.0;
    localparam int  CODES       = 8;
    localparam int  MAX_ROWS    = 512;
    localparam int  SEED        = 20250113;

    // Sequence timing, and the rising edges from the reset release to the
    // one that raises done: synchroniser 2, idle 1, wait, every code and apply
    localparam int  HOLD_EDGE    = 5;
    localparam int  WAIT_CYCLES  = 26;
    localparam int  CODE_CYCLES  = HOLD_EDGE + 2;
    localparam int  APPLY_CYCLES = 4;
    localparam int  DONE_CYCLES  = 2 + 1 + WAIT_CYCLES + CODES * CODE_CYCLES + APPLY_CYCLES;
    localparam int  DONE_LIMIT   = 400;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp   = 1'b0;
    logic [2:0] code;
    logic       det_en, det_rst, samp_present, samp_best, cmp_clk, done;

    // Every port joins the signal of its own name
    cal_search dut (.*);

    always #(HALF_PERIOD) clk = ~clk;

    // -------------------------------------------------------------------------
    // Failures
    // -------------------------------------------------------------------------

    int    failures = 0;
    string row_name = "power-up";
    string run_name = "";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s %s at %0.3f ns: %s", row_name, run_name, $realtime, message);
    endtask

    // -------------------------------------------------------------------------
    // Level table
    // -------------------------------------------------------------------------

    int    rows = 0;
    string names    [MAX_ROWS];
    real   offsets  [MAX_ROWS];
    real   tables   [MAX_ROWS][CODES];
    int    expected [MAX_ROWS];

    task automatic read_levels(input string path);
        int    file, fields, number;
        string line, name;
        real   offset;
        real   value [CODES];
        int    kept;

        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot open the level table %s", path));
            return;
        end

        number = 0;
        while ($fgets(line, file)) begin
            number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %d", name, offset,
                             value[0], value[1], value[2], value[3],
                             value[4], value[5], value[6], value[7], kept);
            if (fields != CODES + 3 || kept < 0 || kept >= CODES) begin
                fail($sformatf("line %0d of %s is garbled", number, path));
                continue;
            end
            if (rows == MAX_ROWS) begin
                fail($sformatf("%s holds more than %0d rows", path, MAX_ROWS));
                break;
            end
            names[rows]    = name;
            offsets[rows]  = offset;
            expected[rows] = kept;
            for (int k = 0; k < CODES; k++)
                tables[rows][k] = value[k];
            rows++;
        end
        $fclose(file);

        if (rows == 0)
            fail($sformatf("%s holds no rows", path));
    endtask

    // Wins and kept code from the table alone. Each code is held on the
    // capacitor that does not hold the best level, and the comparator sees
    // present plus the offset against best whichever of them is new.
    task automatic table_search(input int row, output int wins, output int kept);
        real best_level, on_present, on_best;
        logic role, decision;
        kept       = 0;
        best_level = tables[row][0];
        wins       = 1;
        role       = 1'b1;
        for (int k = 1; k < CODES; k++) begin
            on_present = role ? best_level : tables[row][k];
            on_best    = role ? tables[row][k] : best_level;
            decision   = (on_present + offsets[row]) - on_best > 0.0;
            if (decision ^ role) begin
                kept       = k;
                best_level = tables[row][k];
                role       = !role;
                wins++;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Detector, hold pair and comparator
    // -------------------------------------------------------------------------
    // The detector reads low while it is reset or off. Each hold capacitor
    // keeps what the detector gave when its switch opened, and the comparator
    // decides a delay after the strobe and keeps its decision until the next.

    real level [CODES];
    real offset         = 0.0;
    real present_held   = 0.0;
    real best_held      = 0.0;
    real decision_delay = 2.0;

    function automatic real detector_level();
        if (det_en !== 1'b1 || det_rst !== 1'b0 || $isunknown(code))
            return 0.0;
        return level[code];
    endfunction

    // Code whose level each capacitor holds, -1 after a reset
    int present_code = -1;
    int best_code    = -1;

    always @(negedge samp_present) begin
        present_held = detector_level();
        present_code = $isunknown(code) ? -1 : int'(code);
    end

    always @(negedge samp_best) begin
        best_held = detector_level();
        best_code = $isunknown(code) ? -1 : int'(code);
    end

    always @(posedge cmp_clk)
        if (rst_n === 1'b1)
            cmp <= #(decision_delay) ((present_held + offset) - best_held > 0.0);

    // -------------------------------------------------------------------------
    // Sequence reference
    // -------------------------------------------------------------------------
    // The outputs expected in each half cycle, stepped through the sequence
    // table from the reset release. A code wins on the comparator's decision
    // as the logic samples it, read against the role of the capacitors.

    logic [2:0] expect_code;
    logic       expect_det_en, expect_det_rst, expect_samp_present;
    logic       expect_samp_best, expect_cmp_clk, expect_done;
    int         reference_wins;

    task automatic expect_reset();
        expect_code         = 3'd0;
        expect_det_en       = 1'b0;
        expect_det_rst      = 1'b0;
        expect_samp_present = 1'b0;
        expect_samp_best    = 1'b0;
        expect_cmp_clk      = 1'b0;
        expect_done         = 1'b0;
    endtask

    task automatic reference_search();
        logic [2:0] kept;
        logic       role, win;

        expect_reset();
        reference_wins = 0;
        kept           = 3'd0;
        role           = 1'b0;

        // Synchroniser, idle and wait
        repeat (3) @(posedge clk);
        expect_det_en = 1'b1;
        repeat (WAIT_CYCLES) @(posedge clk);

        for (int k = 0; k < CODES; k++) begin
            expect_code         = k[2:0];
            expect_det_rst      = 1'b1;
            expect_samp_present = !role;
            expect_samp_best    = role;
            @(posedge clk);
            expect_det_rst = 1'b0;
            repeat (HOLD_EDGE - 1) @(posedge clk);
            @(negedge clk);
            expect_samp_present = 1'b0;
            expect_samp_best    = 1'b0;
            @(posedge clk);
            expect_cmp_clk = 1'b1;
            @(negedge clk);
            expect_cmp_clk = 1'b0;
            @(posedge clk);

            win = (k == 0) || ((cmp === 1'b1) ^ role);
            if (win) begin
                kept = k[2:0];
                role = !role;
                reference_wins++;
            end

            // The kept level must still sit on one of the capacitors
            if (rst_n === 1'b1 && present_code != kept && best_code != kept)
                fail($sformatf("the level of kept code %0d is on neither capacitor (present %0d, best %0d)",
                               kept, present_code, best_code));
        end

        // Apply and done
        expect_code   = kept;
        expect_det_en = 1'b0;
        repeat (4) @(posedge clk);
        expect_done = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------

    logic       checking = 1'b0;
    logic [8:0] outputs;
    logic [8:0] outputs_seen;
    logic [8:0] mismatch_reported;
    realtime    clock_edge_at = 0.0;
    realtime    changed_at [9];
    realtime    hold_opened_at, event_at;
    realtime    det_en_rose_at;
    real        least_gap_ns;

    string output_names [9] = '{"done", "cmp_clk", "samp_best", "samp_present",
                                "det_rst", "det_en", "code[0]", "code[1]", "code[2]"};

    assign outputs = {code, det_en, det_rst, samp_present, samp_best, cmp_clk, done};

    always @(clk) clock_edge_at = $realtime;

    // Compare in the middle of every half cycle
    always @(clk) begin
        #(HALF_PERIOD / 2);
        if (checking) begin
            logic [8:0] wanted;
            wanted = {expect_code, expect_det_en, expect_det_rst, expect_samp_present,
                      expect_samp_best, expect_cmp_clk, expect_done};
            for (int i = 0; i < 9; i++)
                if (outputs[i] !== wanted[i] && !mismatch_reported[i]) begin
                    mismatch_reported[i] = 1'b1;
                    fail($sformatf("%s is %b against %b of the sequence table",
                                   output_names[i], outputs[i], wanted[i]));
                end
            if ((det_rst || samp_present || samp_best || cmp_clk) && det_en !== 1'b1)
                fail("det_en low while the search runs");
        end
    end

    // Every edge on a clock edge, and no glitch
    always @(outputs) begin
        for (int i = 0; i < 9; i++)
            if (outputs[i] !== outputs_seen[i]) begin
                if (checking && rst_n === 1'b1) begin
                    if ($realtime != clock_edge_at)
                        fail($sformatf("%s moved off a clock edge", output_names[i]));
                    if (changed_at[i] == $realtime)
                        fail($sformatf("%s glitched", output_names[i]));
                end
                changed_at[i] = $realtime;
            end
        outputs_seen = outputs;
    end

    // Half a cycle between a hold switch opening and any strobe, reset or code change
    task automatic check_gap(input realtime earlier, input string what);
        real gap;
        if (!checking || rst_n !== 1'b1)
            return;
        gap = $realtime - earlier;
        if (gap < least_gap_ns)
            least_gap_ns = gap;
        if (gap < HALF_PERIOD - 0.001)
            fail($sformatf("%s %0.3f ns from a hold switch opening", what, gap));
    endtask

    always @(negedge samp_present or negedge samp_best) begin
        check_gap(event_at, "strobe, reset or code change");
        hold_opened_at = $realtime;
        if (checking && rst_n === 1'b1 && clk !== 1'b0)
            fail("a hold switch opened off a falling clock edge");
    end

    // The strobe comes exactly half a cycle after the hold opening of its code
    always @(posedge cmp_clk) begin
        check_gap(hold_opened_at, "strobe");
        if (checking && rst_n === 1'b1 && ($realtime - hold_opened_at > HALF_PERIOD + 0.001 ||
                                           $realtime - hold_opened_at < HALF_PERIOD - 0.001))
            fail($sformatf("strobe %0.3f ns after the hold opening, not half a cycle",
                           $realtime - hold_opened_at));
        event_at = $realtime;
    end

    // One hold sample a code, so a win is never measured again
    int samples_seen = 0;

    always @(posedge samp_present or posedge samp_best)
        if (checking && rst_n === 1'b1) begin
            samples_seen++;
            if (samp_present === 1'b1 && samp_best === 1'b1)
                fail("both hold switches track at once");
        end

    always @(det_rst) begin
        check_gap(hold_opened_at, "detector reset edge");
        event_at = $realtime;
    end

    always @(code) begin
        check_gap(hold_opened_at, "code change");
        event_at = $realtime;
    end

    // Detector on through the wait before anything samples
    always @(posedge det_en) det_en_rose_at = $realtime;

    always @(posedge det_rst or posedge samp_present or posedge samp_best or posedge cmp_clk)
        if (checking && rst_n === 1'b1) begin
            if (det_en !== 1'b1)
                fail("detector step with det_en low");
            else if ($realtime - det_en_rose_at < WAIT_CYCLES * 2 * HALF_PERIOD - 0.001)
                fail("detector step before the wait has passed");
        end

    always @(negedge det_en)
        if (checking && rst_n === 1'b1 && !(expect_det_en === 1'b0))
            fail("det_en fell before the last comparison");

    // -------------------------------------------------------------------------
    // Runs
    // -------------------------------------------------------------------------

    int seed     = SEED;
    int searches = 0;
    int longest  = 0;

    // Delay in ns from 1 ps to `span` minus 1 ps, from the fixed seed
    function automatic real random_ns(input real span);
        int picoseconds;
        picoseconds = $unsigned($random(seed)) % (int'(span * 1000.0) - 1);
        return (picoseconds + 1) / 1000.0;
    endfunction

    task automatic load_row(input int row);
        row_name = names[row];
        offset   = offsets[row];
        for (int k = 0; k < CODES; k++)
            level[k] = tables[row][k];
        decision_delay = 0.5 + random_ns(4.0);
    endtask

    task automatic start_checks();
        mismatch_reported = '0;
        hold_opened_at    = -1.0e6;
        event_at          = -1.0e6;
        checking          = 1'b1;
    endtask

    // Reset asserted at a phase of the clock, all outputs low at once
    task automatic assert_reset(input real phase);
        @(posedge clk);
        #(phase);
        checking = 1'b0;
        rst_n    = 1'b0;
        #0.001;
        if (outputs !== 9'b0)
            fail($sformatf("outputs %b with the reset asserted", outputs));
        expect_reset();
    endtask

    // Release a cycle or more later at a phase that is never the rising
    // edge itself, which would leave the release to the synchroniser's
    // metastability in silicon and to event order in simulation
    task automatic release_reset(input real phase);
        repeat (1 + $unsigned($random(seed)) % 3) @(posedge clk);
        #(phase);
        start_checks();
        rst_n = 1'b1;
    endtask

    task automatic full_search(input int row);
        int cycles, wins, kept;

        run_name = "full";
        release_reset(random_ns(2 * HALF_PERIOD));
        samples_seen = 0;
        fork begin : reference reference_search(); end join_none

        // Rising edges from the release to the one that raises done
        cycles = -1;
        for (int cycle = 1; cycle <= DONE_LIMIT && cycles < 0; cycle++) begin
            @(posedge clk);
            #0.001;
            if (done === 1'b1)
                cycles = cycle;
        end

        if (cycles < 0) begin
            fail($sformatf("no done within %0d cycles", DONE_LIMIT));
        end else begin
            table_search(row, wins, kept);
            if (kept != expected[row])
                fail($sformatf("table row keeps code %0d by the strict rule, not its %0d",
                               kept, expected[row]));
            if (code !== expected[row][2:0])
                fail($sformatf("code %0d, expected %0d", code, expected[row]));
            if (cycles != DONE_CYCLES)
                fail($sformatf("%0d cycles from the reset release to done, expected %0d",
                               cycles, DONE_CYCLES));
            if (reference_wins != wins)
                fail($sformatf("%0d codes stored, %0d by the table", reference_wins, wins));
            if (samples_seen != CODES)
                fail($sformatf("%0d hold samples in the search, not one a code", samples_seen));
            searches++;
            if (cycles > longest)
                longest = cycles;
        end

        // Outputs still after done
        repeat (20) @(posedge clk);
        disable reference;
    endtask

    task automatic aborted_search(input int row);
        int abort_after;

        run_name    = "aborted";
        abort_after = 1 + $unsigned($random(seed)) % DONE_CYCLES;
        release_reset(random_ns(2 * HALF_PERIOD));
        fork begin : reference reference_search(); end join_none
        repeat (abort_after) @(posedge clk);
        assert_reset(random_ns(2 * HALF_PERIOD));
        disable reference;
    endtask

    initial begin
        string path;

        least_gap_ns = 1.0e6;
        outputs_seen = 'x;
        for (int i = 0; i < 9; i++)
            changed_at[i] = -1.0;
        expect_reset();

        if (!$value$plusargs("levels=%s", path))
            path = "tests/cases/levels.txt";
        read_levels(path);

        // Power-up reset
        #3;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);

        // Each row from a release at a random phase, then aborted at a
        // random cycle and phase and searched in full again
        for (int row = 0; row < rows; row++) begin
            load_row(row);
            full_search(row);
            assert_reset(random_ns(2 * HALF_PERIOD));
            aborted_search(row);
            full_search(row);
            assert_reset(random_ns(2 * HALF_PERIOD));
        end

        if (searches != 2 * rows)
            fail($sformatf("%0d full searches ended of %0d", searches, 2 * rows));
        if (least_gap_ns > HALF_PERIOD)
            fail("no hold opening was timed against a strobe, reset or code change");

        $display("searches = %0d", searches);
        $display("longest_search_cycles = %0d", longest);
        $display("least_hold_gap_ns = %0.3f", least_gap_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
