// trim_sar_tb: self-checking Icarus bench of the tail trim's search logic (trim_sar).
//
// The comparator model strobes on TRIM_CLK's falling edge, as the comparator does (its clock is
// the inverted TRIM_CLK), decides on the code then on TC, and shows its decision on DEC only a
// latency after the strobe; between strobes it holds its last decision (the SR latch). A logic
// that took DEC on the edge that launches a trial, or before the strobe, reads the previous
// trial's decision and fails here. The swing rises with the code, so the model is a threshold T:
// DEC = 1 for codes >= T; T = 32 means no code clears.
//
// What each search is held to: the five codes strobed are the header's trials (from 31, bits 4..0
// tried cleared, kept if the trial clears), each steady on TC from its rising edge through the
// strobe; DONE rises on the eighth rising edge after TRIM_REQ rises (two synchronising flops, the
// edge finder, five decisions; the seventh or eighth when TRIM_REQ moves on the edge itself);
// FOUND is the smallest code that clears, 31 when none does; TC = FOUND and DONE stays high while
// TRIM_REQ stays high, whatever TRIM_WORD does; after TRIM_REQ falls TC still holds FOUND on the
// first rising edge (the synchroniser), TC = TRIM_WORD from the second and DONE is low from the
// third, FOUND keeping its value.
//
// Cases: thresholds 0, 1, 16, 31 and none, then every threshold 0..32; TRIM_REQ rising and falling
// at phases from 0 to 9.999 ns after a rising edge; TRIM_REQ dropped and raised again mid-search
// (another threshold the second time, as the tester moves from one end word to the other); EN
// falling mid-search and after DONE, then released with TRIM_REQ held high; TRIM_WORD on TC while
// TRIM_REQ is low, while EN is low, and with TRIM_CLK stopped.
//
// Every miss prints a line "MISS <case>: <what>" and counts; the last line is
// "trim_sar_tb summary: checks C misses M". A case that misses stays in.
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD = 10.0;           // TRIM_CLK, 100 MHz
    localparam real HALF   = PERIOD / 2.0;
    localparam real SETTLE = 0.001;          // look 1 ps after an event
    localparam int  NONE   = 32;             // the threshold that no code clears
    localparam int  NLOG   = 16384;          // strobes logged

    // --- The logic and its inputs ------------------------------------------------------------
    logic       CLK = 1'b0;
    logic       clk_on = 1'b1;               // 0 stops TRIM_CLK low
    logic       EN = 1'bx;                   // the pin, unknown until the bench drives it
    logic       TRIM_REQ = 1'b0;
    logic [4:0] TRIM_WORD = 5'd0;
    logic       DEC = 1'bx;                  // unknown until the comparator's first strobe
    wire  [4:0] TC, FOUND;
    wire        DONE;

    trim_sar dut (.CLK(CLK), .EN(EN), .TRIM_REQ(TRIM_REQ), .DEC(DEC), .TRIM_WORD(TRIM_WORD),
                  .TC(TC), .FOUND(FOUND), .DONE(DONE));

    // Rising edges at 5 + 10k ns, strobes (falling edges) at 10k ns; a stopped clock stays low
    // and starts again in the same phase.
    always #(HALF) if (clk_on || CLK) CLK = ~CLK;

    // --- The comparator model ----------------------------------------------------------------
    int  thr = NONE;                         // DEC = 1 for codes >= thr
    real lat = 1.0;                          // strobe to DEC, ns (below HALF)
    always @(negedge CLK) DEC <= #(lat) (TC >= thr);

    // --- Log of the strobes: the code strobed, and whether TC stood still since the last rising edge
    logic [4:0] strobe_tc     [0:NLOG-1];
    bit         strobe_steady [0:NLOG-1];
    int         n_strobe = 0;
    real        t_rise = -1.0, t_tc = -1.0;
    always @(posedge CLK) t_rise = $realtime;
    always @(TC) t_tc = $realtime;
    always @(negedge CLK) begin
        if (n_strobe < NLOG) begin
            strobe_tc[n_strobe]     = TC;
            strobe_steady[n_strobe] = (t_tc <= t_rise);
        end
        n_strobe++;
    end

    // --- Counting ----------------------------------------------------------------------------
    int    checks = 0, misses = 0;
    string case_name = "reset";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            misses++;
            $display("MISS %s: %s (at %0.3f ns)", case_name, what, $realtime);
        end
    endtask

    // --- What the search must give -----------------------------------------------------------
    // The trials as the header states them; FOUND as the specification states it (the smallest
    // code that clears, 31 when none does), so that the two are not one computation.
    logic [4:0] ref_trial [0:4];
    logic [4:0] ref_found;

    task automatic reference(input int t);
        logic [4:0] c, tr;
        c = 5'd31;
        for (int b = 4; b >= 0; b--) begin
            tr = c & ~(5'd1 << b);
            ref_trial[4 - b] = tr;
            if (tr >= t) c = tr;
        end
        ref_found = (t <= 31) ? 5'(t) : 5'd31;
    endtask

    // A TRIM_WORD unlike FOUND (and unlike 31 and 0), so that the mux's choice shows on TC.
    function automatic logic [4:0] other_word(input logic [4:0] f, input int salt);
        logic [4:0] w;
        w = 5'((salt * 13 + 5) % 29 + 1);     // 1..29
        if (w == f) w = (w == 29) ? 5'd1 : w + 5'd1;
        return w;
    endfunction

    // Wait for the next rising edge of TRIM_CLK, then `phase` ns (0: the edge itself, after the
    // logic's flops have taken their inputs).
    task automatic at_phase(input real phase);
        @(posedge CLK);
        #(phase);
    endtask

    // Rising edges after an asynchronous edge at `phase` after a rising edge: the logic must answer
    // on edge n, or on n - 1 when the input moved on the edge itself (either outcome of the race).
    function automatic bit edges_ok(input int seen, input int n, input real phase);
        return seen == n || (phase < 1e-6 && seen == n - 1);
    endfunction

    // --- One search --------------------------------------------------------------------------
    // TRIM_REQ rises at `phase` after a rising edge (already high when `raised` is set, from the
    // time `t_req`); waits for DONE (at most 16 edges), and checks the latency, the trials, FOUND.
    // `n_edges` is the rising edge on which DONE must rise; with `idle_before` every strobe between
    // the request and the first trial must see TRIM_WORD on TC (not so after a short drop of
    // TRIM_REQ, where the abandoned search still runs until the drop has passed the synchroniser).
    task automatic await_result(input int t, input real phase, input int n_edges,
                                input logic [4:0] word, input int first_strobe,
                                input bit idle_before, output bit done_seen);
        int edges, i;
        edges = 0;
        done_seen = 0;
        while (edges < 16) begin
            @(posedge CLK);
            edges++;
            #(SETTLE);
            if (DONE === 1'b1) begin
                done_seen = 1;
                break;
            end
            check(DONE === 1'b0, $sformatf("DONE %b during the search, expected 0", DONE));
        end
        check(done_seen, "DONE did not rise within 16 rising edges");
        if (!done_seen) return;
        check(edges_ok(edges, n_edges, phase),
              $sformatf("DONE rose on rising edge %0d after the request, expected %0d", edges,
                        n_edges));
        if (n_strobe > NLOG) begin
            check(0, "strobe log full");
            return;
        end
        for (int k = 0; k < 5; k++) begin
            i = n_strobe - 5 + k;
            check(i >= first_strobe && strobe_tc[i] === ref_trial[k],
                  $sformatf("trial %0d strobed at code %0d, expected %0d", k + 1,
                            strobe_tc[i], ref_trial[k]));
            check(strobe_steady[i],
                  $sformatf("trial %0d moved on TC between its rising edge and the strobe", k + 1));
        end
        if (idle_before)
            for (i = first_strobe; i < n_strobe - 5; i++)
                check(strobe_tc[i] === word,
                  $sformatf("TC %0d at a strobe before the search started, expected TRIM_WORD %0d",
                            strobe_tc[i], word));
        check(FOUND === ref_found,
              $sformatf("FOUND %0d at DONE, expected %0d", FOUND, ref_found));
        check(TC === ref_found, $sformatf("TC %0d at DONE, expected FOUND %0d", TC, ref_found));
    endtask

    // TRIM_REQ held high after DONE: DONE stays, TC = FOUND while TRIM_WORD moves.
    task automatic hold_result(input int cycles);
        for (int k = 0; k < cycles; k++) begin
            at_phase(2.5);
            TRIM_WORD = TRIM_WORD ^ 5'(k + 1);
            #(SETTLE);
            check(DONE === 1'b1, $sformatf("DONE %b while TRIM_REQ stays high", DONE));
            check(FOUND === ref_found,
                  $sformatf("FOUND %0d while TRIM_REQ stays high, expected %0d", FOUND, ref_found));
            check(TC === ref_found,
                  $sformatf("TC %0d while TRIM_REQ stays high, expected FOUND %0d (TRIM_WORD %0d)",
                            TC, ref_found, TRIM_WORD));
        end
    endtask

    // TRIM_REQ falls at `phase` after a rising edge: TC holds FOUND on the first rising edge
    // (the synchroniser), from the second TC = TRIM_WORD, from the third DONE is low; FOUND keeps
    // its value; TRIM_WORD then reaches TC at once.
    task automatic release_request(input real phase, input logic [4:0] word);
        logic [4:0] f;
        f = FOUND;
        at_phase(phase);
        TRIM_REQ = 1'b0;
        for (int e = 1; e <= 5; e++) begin
            @(posedge CLK);
            #(SETTLE);
            if (e == 1 && phase > 1e-6)
                check(TC === f && DONE === 1'b1,
                      $sformatf("TC %0d, DONE %b on the first rising edge after TRIM_REQ fell, expected FOUND %0d and 1 (synchroniser)",
                                TC, DONE, f));
            if (e >= 2)
                check(TC === TRIM_WORD,
                      $sformatf("TC %0d on rising edge %0d after TRIM_REQ fell, expected TRIM_WORD %0d",
                                TC, e, TRIM_WORD));
            if (e >= 3)
                check(DONE === 1'b0,
                      $sformatf("DONE %b on rising edge %0d after TRIM_REQ fell, expected 0", DONE, e));
            check(FOUND === f,
                  $sformatf("FOUND %0d after TRIM_REQ fell, expected it kept at %0d", FOUND, f));
        end
        for (int k = 0; k < 4; k++) begin
            #(3.3);
            TRIM_WORD = word ^ 5'(k * 9);
            #(SETTLE);
            check(TC === TRIM_WORD,
                  $sformatf("TC %0d with TRIM_REQ low, expected TRIM_WORD %0d", TC, TRIM_WORD));
            check(FOUND === f && DONE === 1'b0,
                  $sformatf("FOUND %0d, DONE %b with TRIM_REQ low, expected %0d and 0", FOUND,
                            DONE, f));
        end
        TRIM_WORD = word;
    endtask

    // A whole search: request, result, hold, release.
    task automatic search(input int t, input real req_phase, input real latency,
                          input real rel_phase);
        logic [4:0] word;
        int first;
        bit done_seen;
        reference(t);
        word = other_word(ref_found, t + int'(req_phase * 10.0));
        case_name = $sformatf("threshold %0d, TRIM_REQ at +%0.3f ns, DEC %0.1f ns after the strobe",
                              t, req_phase, latency);
        if (t == NONE) case_name = {case_name, " (no code clears)"};
        thr = t;
        lat = latency;
        TRIM_WORD = word;
        at_phase(req_phase);
        TRIM_REQ = 1'b1;
        first = n_strobe;
        await_result(t, req_phase, 8, word, first, 1, done_seen);
        if (done_seen) hold_result(3);
        case_name = $sformatf("threshold %0d, TRIM_REQ falling at +%0.3f ns", t, rel_phase);
        release_request(rel_phase, word);
    endtask

    // TRIM_REQ dropped after `decided` decisions (at most 2, so that the drop reaches the search
    // before its last decision) for `low_ns`, then raised again; the comparator's threshold moves
    // from t1 to t2 meanwhile. DONE must not rise for the abandoned search; the new one runs from 31.
    task automatic request_dropped(input int t1, input int t2, input int decided,
                                   input real drop_phase, input real low_ns);
        logic [4:0] word;
        real raise_phase;
        int first;
        bit done_seen;
        reference(t2);
        word = other_word(ref_found, t1 + 3);
        case_name = $sformatf("TRIM_REQ dropped after %0d decisions at +%0.3f ns for %0.1f ns, threshold %0d then %0d",
                              decided, drop_phase, low_ns, t1, t2);
        thr = t1;
        lat = 2.0;
        TRIM_WORD = word;
        at_phase(1.7);
        TRIM_REQ = 1'b1;
        repeat (3 + decided) @(posedge CLK);  // the search starts on the third edge
        #(drop_phase);
        TRIM_REQ = 1'b0;
        thr = t2;
        #(low_ns);
        TRIM_REQ = 1'b1;
        first = n_strobe;
        raise_phase = (drop_phase + low_ns) - PERIOD * $floor((drop_phase + low_ns) / PERIOD);
        await_result(t2, raise_phase, 8, word, first, 0, done_seen);
        if (done_seen) hold_result(2);
        release_request(4.0, word);
    endtask

    // EN falls after `decided` decisions (5: after DONE) at `phase` after a rising edge, with
    // TRIM_REQ high: at once TC = TRIM_WORD, DONE = 0 and FOUND = 0 (reset); TRIM_WORD reaches TC
    // while EN is low; EN released with TRIM_REQ still high: a new search, DONE on the tenth rising
    // edge (two for the reset's release, two synchronising flops, the edge finder, five decisions).
    task automatic enable_dropped(input int t, input int decided, input real phase,
                                  input real rise_phase);
        logic [4:0] word;
        int first;
        bit done_seen;
        reference(t);
        word = other_word(ref_found, t + decided);
        case_name = $sformatf("EN falling after %0d decisions at +%0.3f ns, threshold %0d",
                              decided, phase, t);
        thr = t;
        lat = 3.0;
        TRIM_WORD = word;
        at_phase(6.1);
        TRIM_REQ = 1'b1;
        repeat (3 + decided) @(posedge CLK);
        #(phase);
        EN = 1'b0;
        #(SETTLE);
        check(TC === word, $sformatf("TC %0d at once when EN fell, expected TRIM_WORD %0d", TC, word));
        check(DONE === 1'b0, $sformatf("DONE %b at once when EN fell, expected 0", DONE));
        check(FOUND === 5'd0, $sformatf("FOUND %0d at once when EN fell, expected 0", FOUND));
        for (int k = 0; k < 4; k++) begin
            at_phase(7.0);
            TRIM_WORD = word ^ 5'(5 * k + 3);
            #(SETTLE);
            check(TC === TRIM_WORD,
                  $sformatf("TC %0d with EN low, expected TRIM_WORD %0d", TC, TRIM_WORD));
            check(DONE === 1'b0 && FOUND === 5'd0,
                  $sformatf("DONE %b, FOUND %0d with EN low, expected 0 and 0", DONE, FOUND));
        end
        TRIM_WORD = word;
        case_name = $sformatf("EN released at +%0.3f ns with TRIM_REQ high, threshold %0d",
                              rise_phase, t);
        at_phase(rise_phase);
        EN = 1'b1;
        first = n_strobe;
        await_result(t, rise_phase, 10, word, first, 1, done_seen);
        if (done_seen) hold_result(2);
        release_request(8.8, word);
    endtask

    // TRIM_WORD on TC at once, with TRIM_REQ low: every code, changed between clock edges.
    task automatic pass_through(input string how);
        case_name = $sformatf("TRIM_WORD to TC, %s", how);
        for (int w = 0; w < 32; w++) begin
            #(3.7);
            TRIM_WORD = 5'(w ^ (w >> 1));         // Gray order, then binary below
            #(SETTLE);
            check(TC === TRIM_WORD, $sformatf("TC %0d, expected TRIM_WORD %0d", TC, TRIM_WORD));
        end
        for (int w = 0; w < 32; w++) begin
            #(2.9);
            TRIM_WORD = 5'(w);
            #(SETTLE);
            check(TC === TRIM_WORD, $sformatf("TC %0d, expected TRIM_WORD %0d", TC, TRIM_WORD));
        end
    endtask

    // --- The run -----------------------------------------------------------------------------
    localparam int NPH = 9;
    real phases [0:NPH-1] = '{0.0, 0.001, 1.0, 2.5, 4.999, 5.0, 5.001, 7.5, 9.999};
    real lats   [0:2]     = '{0.2, 2.5, 4.8};

    initial begin
        // Reset: EN driven low from unknown, held four cycles, released between edges.
        #(1.0);
        EN = 1'b0;
        TRIM_WORD = 5'd9;
        #(SETTLE);
        check(TC === 5'd9 && DONE === 1'b0 && FOUND === 5'd0,
              $sformatf("TC %0d, DONE %b, FOUND %0d after EN fell, expected 9, 0, 0", TC, DONE, FOUND));
        repeat (4) @(posedge CLK);
        #(3.0);
        EN = 1'b1;
        repeat (4) @(posedge CLK);
        #(SETTLE);
        check(TC === 5'd9 && DONE === 1'b0 && FOUND === 5'd0,
              $sformatf("TC %0d, DONE %b, FOUND %0d after EN's release, expected 9, 0, 0", TC, DONE,
                        FOUND));

        pass_through("TRIM_REQ low, EN high");

        // The named thresholds, at a short and a long comparator latency.
        search(0, 2.5, 0.2, 3.0);
        search(1, 7.5, 4.8, 6.0);
        search(16, 1.0, 2.5, 8.0);
        search(31, 5.001, 4.8, 1.0);
        search(NONE, 9.999, 0.2, 5.0);
        search(16, 4.999, 4.8, 2.0);
        search(0, 5.0, 4.8, 7.0);
        search(31, 0.001, 0.2, 9.0);

        // TRIM_REQ's edges at every phase against TRIM_CLK (rising and falling).
        for (int p = 0; p < NPH; p++) search(16, phases[p], lats[p % 3], phases[NPH - 1 - p]);
        for (int p = 0; p < NPH; p++) search(21, phases[(p + 4) % NPH], lats[(p + 1) % 3], phases[p]);

        // Every threshold.
        for (int t = 0; t <= NONE; t++)
            search(t, phases[t % NPH], lats[t % 3], phases[(t * 5 + 2) % NPH]);

        // TRIM_REQ dropped and raised again mid-search.
        request_dropped(16, 5, 0, 2.5, 15.0);
        request_dropped(3, 28, 1, 9.999, 15.0);
        request_dropped(NONE, 0, 2, 0.0, 40.0);
        request_dropped(12, 12, 2, 6.3, 23.4);

        // EN falling mid-search, at the last decision, and after DONE.
        enable_dropped(16, 0, 0.0, 2.0);
        enable_dropped(7, 2, 2.5, 5.0);
        enable_dropped(24, 4, 9.999, 0.001);
        enable_dropped(1, 5, 4.0, 7.5);

        // TRIM_WORD while EN is low, and with TRIM_CLK stopped (the fused word needs no clock).
        at_phase(4.2);
        EN = 1'b0;
        pass_through("EN low");
        @(negedge CLK);
        clk_on = 1'b0;
        #(PERIOD);
        pass_through("EN low, TRIM_CLK stopped");
        EN = 1'b1;
        pass_through("EN high, TRIM_CLK stopped (never started after EN's release)");
        clk_on = 1'b1;
        repeat (5) @(posedge CLK);
        pass_through("TRIM_REQ low, EN high, after TRIM_CLK started again");
        search(11, 3.3, 1.0, 6.6);

        finish_bench();
    end

    task automatic finish_bench();
        $display("trim_sar_tb summary: checks %0d misses %0d", checks, misses);
        $finish;
    endtask

    // A bound by count: 40,000 periods of TRIM_CLK, far beyond the cases; a run that reaches it
    // has hung in a wait and counts as a miss.
    initial begin
        #(PERIOD * 40000);
        case_name = "bench";
        check(0, "the cases did not finish within 40000 periods of TRIM_CLK");
        finish_bench();
    end

endmodule
