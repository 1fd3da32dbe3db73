// trim_sar_reset_tb: the trim logic's reset test in Icarus: no unknown output after reset.
//
// Every output (TC, FOUND, DONE) is looked at 1 ps after each rising edge and at each falling
// edge of TRIM_CLK, and at once after each change of EN and TRIM_WORD; each look that finds an
// X or a Z in an output (`===` against X on its XOR-reduction) counts one unknown. The looks start
// when EN is driven low (reset) and go on through EN's release, a search, EN falling mid-search,
// a release with TRIM_REQ held high, and TRIM_CLK stopped.
//
// Two copies of the logic, fed alike except for EN:
//   a: EN unknown at power-up, then driven low at 2 ns (an edge): FOUND and DONE must be known at
//      once (the asynchronous reset), TC at once once TRIM_WORD is driven (at 1 ns).
//   b: EN low from time zero with no edge (a declaration's initial value makes no event), as a pin
//      tied low at power-up: RTL's asynchronous clear acts on an edge, so b's flops are cleared by
//      the reset synchroniser on the first rising edge of TRIM_CLK while EN is low; its FOUND and
//      DONE are looked at from that edge, its TC at once once TRIM_WORD is driven.
// Before reset TC of either copy is known only through RTL's `if`, which takes an unknown
// condition as false and so chooses TRIM_WORD; it is looked at all the same.
//
// The last line is "trim_sar_reset_tb summary: checks C unknown U"; each unknown also prints a
// line "UNKNOWN <copy> <output> ...".
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real PERIOD = 10.0;           // TRIM_CLK, 100 MHz
    localparam real HALF   = PERIOD / 2.0;
    localparam real SETTLE = 0.001;

    logic       CLK = 1'b0;
    logic       clk_on = 1'b1;
    logic       en_a = 1'bx;                 // copy a: unknown, then driven low
    logic       en_b = 1'b0;                 // copy b: low from time zero, no edge
    logic       TRIM_REQ = 1'bx;             // the tester's pins, unknown until driven
    logic [4:0] TRIM_WORD = 5'bxxxxx;
    logic       DEC = 1'bx;                  // unknown until the comparator's first strobe
    wire  [4:0] tc_a, found_a, tc_b, found_b;
    wire        done_a, done_b;

    trim_sar a (.CLK(CLK), .EN(en_a), .TRIM_REQ(TRIM_REQ), .DEC(DEC), .TRIM_WORD(TRIM_WORD),
                .TC(tc_a), .FOUND(found_a), .DONE(done_a));
    trim_sar b (.CLK(CLK), .EN(en_b), .TRIM_REQ(TRIM_REQ), .DEC(DEC), .TRIM_WORD(TRIM_WORD),
                .TC(tc_b), .FOUND(found_b), .DONE(done_b));

    always #(HALF) if (clk_on || CLK) CLK = ~CLK;   // rising edges at 5 + 10k ns

    // The comparator model of the logic bench: strobe on the falling edge, DEC 2 ns later,
    // threshold 16; it strobes copy a's TC (both copies run alike once reset).
    always @(negedge CLK) DEC <= #(2.0) (tc_a >= 16);

    // --- Looking for unknowns ---------------------------------------------------------------
    int  checks = 0, unknowns = 0;
    bit  look_a_tc = 0, look_a_state = 0, look_b_tc = 0, look_b_state = 0;
    string phase_name = "power-up";

    task automatic look_one(input bit known, input string copy, input string output_name,
                            input string value);
        checks++;
        if (!known) begin
            unknowns++;
            $display("UNKNOWN %s %s %s during %s (at %0.3f ns)", copy, output_name, value,
                     phase_name, $realtime);
        end
    endtask

    task automatic look();
        if (look_a_tc)    look_one((^tc_a) !== 1'bx, "a", "TC", $sformatf("%b", tc_a));
        if (look_a_state) begin
            look_one((^found_a) !== 1'bx, "a", "FOUND", $sformatf("%b", found_a));
            look_one(done_a === 1'b0 || done_a === 1'b1, "a", "DONE", $sformatf("%b", done_a));
        end
        if (look_b_tc)    look_one((^tc_b) !== 1'bx, "b", "TC", $sformatf("%b", tc_b));
        if (look_b_state) begin
            look_one((^found_b) !== 1'bx, "b", "FOUND", $sformatf("%b", found_b));
            look_one(done_b === 1'b0 || done_b === 1'b1, "b", "DONE", $sformatf("%b", done_b));
        end
    endtask

    always @(posedge CLK) begin
        #(SETTLE);
        look();
    end
    always @(negedge CLK) look();

    // b's flops from the first rising edge with EN low (see the header).
    initial begin
        @(posedge CLK);
        #(SETTLE / 2);
        look_b_state = 1;
    end

    // EN to both copies (from 2 ns on they are driven alike), then a look at once.
    task automatic set_en(input logic v);
        en_a = v;
        en_b = v;
        #(SETTLE);
        look();
    endtask

    task automatic set_word(input logic [4:0] w);
        TRIM_WORD = w;
        #(SETTLE);
        look();
    endtask

    initial begin
        #(1.0);
        phase_name = "power-up, TRIM_WORD driven";
        look_a_tc = 1;
        look_b_tc = 1;
        set_word(5'd22);
        #(1.0);
        phase_name = "reset (EN driven low)";
        look_a_state = 1;
        set_en(1'b0);
        for (int k = 0; k < 4; k++) begin
            #(7.3);
            set_word(5'(k * 11 + 3));
        end
        TRIM_REQ = 1'b0;
        repeat (2) @(posedge CLK);

        phase_name = "EN's release";
        #(3.3);
        set_en(1'b1);
        repeat (8) @(posedge CLK);

        phase_name = "a search";
        #(4.1);
        TRIM_REQ = 1'b1;
        repeat (12) @(posedge CLK);
        phase_name = "TRIM_REQ falling after DONE";
        #(6.0);
        TRIM_REQ = 1'b0;
        repeat (5) @(posedge CLK);

        phase_name = "EN falling mid-search";
        #(1.5);
        TRIM_REQ = 1'b1;
        repeat (5) @(posedge CLK);
        #(2.2);
        set_en(1'b0);
        repeat (4) @(posedge CLK);
        phase_name = "EN's release with TRIM_REQ held high (the search again)";
        #(8.9);
        set_en(1'b1);
        repeat (14) @(posedge CLK);
        #(0.5);
        TRIM_REQ = 1'b0;
        repeat (4) @(posedge CLK);

        phase_name = "EN low and released with TRIM_CLK stopped";
        @(negedge CLK);
        clk_on = 1'b0;
        #(12.0);
        set_en(1'b0);
        #(7.0);
        set_word(5'd17);
        #(7.0);
        set_en(1'b1);
        #(7.0);
        set_word(5'd4);
        clk_on = 1'b1;
        phase_name = "TRIM_CLK started again";
        repeat (6) @(posedge CLK);

        $display("trim_sar_reset_tb summary: checks %0d unknown %0d", checks, unknowns);
        $finish;
    end

endmodule
