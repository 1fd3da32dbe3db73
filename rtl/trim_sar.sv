// trim_sar: the tail trim's successive-approximation search and the tail code mux.
//
// The search looks for the smallest tail code whose swing clears the detector's reference.
// The swing rises with the code, so "code clears" is a threshold T: DEC = 1 for codes >= T.
// Starting from c = 31, each of bits 4..0 is tried cleared, t = c & ~bit, and kept cleared
// (c = t) if t still clears. After five trials c = T for T in 0..31, and c = 31 when no code
// clears (T = 32), which the tester tells from a real 31 by rejecting 31.
//
// Timing (TRIM_CLK 100 MHz): a trial code appears on TC just after a rising edge; the
// comparator strobes on the falling edge in between (its clock is the inverted TRIM_CLK) and
// holds DEC; this logic takes DEC on the next rising edge. DEC is therefore synchronous and
// is not resynchronised.
//
// TC = trial code during the search, FOUND while TRIM_REQ stays high after DONE, otherwise the
// fused TRIM_WORD (through a mux alone, so the fused word reaches the tail with no clock running
// and during reset). The frequency word never reaches this logic.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       CLK,        // TRIM_CLK
    input  logic       EN,         // macro enable, a level from the pin: low resets all
    input  logic       TRIM_REQ,   // tester's request, asynchronous to CLK
    input  logic       DEC,        // comparator: 1 = the trial code's swing clears the reference
    input  logic [4:0] TRIM_WORD,  // fused code
    output logic [4:0] TC,         // to the tail DAC
    output logic [4:0] FOUND,      // the search's result, for the tester to fuse
    output logic       DONE        // FOUND is valid; cleared when TRIM_REQ falls
);

    // Reset: asserted at once when EN falls, released two CLK edges after EN rises.
    logic rst_meta, rst_n;
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN) begin
            rst_meta <= 1'b0;
            rst_n    <= 1'b0;
        end else begin
            rst_meta <= 1'b1;
            rst_n    <= rst_meta;
        end
    end

    // TRIM_REQ: two synchronising flops, and a third to find its rising edge.
    logic req_meta, req_sync, req_prev;
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            req_prev <= 1'b0;
        end else begin
            req_meta <= TRIM_REQ;
            req_sync <= req_meta;
            req_prev <= req_sync;
        end
    end
    wire req_rise = req_sync & ~req_prev;

    // The search: c is the best code so far, probe the one-hot bit under trial.
    logic       busy;
    logic [4:0] c, probe;
    wire  [4:0] trial = c & ~probe;

    // The next state of the search, from the present state and DEC.
    logic       busy_n, done_n;
    logic [4:0] c_n, probe_n, found_n;
    always_comb begin
        busy_n  = busy;
        c_n     = c;
        probe_n = probe;
        found_n = FOUND;
        done_n  = DONE;
        if (busy) begin
            if (!req_sync) begin               // request withdrawn: abandon the search
                busy_n  = 1'b0;
                probe_n = 5'b00000;
            end else begin
                if (DEC) c_n = trial;          // the trial still clears: keep the bit cleared
                probe_n = probe >> 1;
                if (probe == 5'b00001) begin   // bit 0 decided: the search is over
                    found_n = DEC ? trial : c;
                    done_n  = 1'b1;
                    busy_n  = 1'b0;
                end
            end
        end else if (req_rise) begin           // start: c = 31, first trial clears bit 4
            busy_n  = 1'b1;
            c_n     = 5'd31;
            probe_n = 5'b10000;
            done_n  = 1'b0;
        end else if (!req_sync) begin
            done_n  = 1'b0;                    // FOUND keeps its value
        end
    end

    // TC for the cycle that an edge starts is worked out before that edge and held in flops of
    // its own (tc_q, and tc_own: TC is the search's), so that a trial code leaves the logic one
    // flop and one mux after TRIM_CLK rises: the comparator strobes half a period later, and the
    // tail, tank and detector need nearly all of it.  req_meta is what req_sync holds after the
    // edge.  TRIM_WORD reaches TC through the mux alone, with no clock and during reset.
    logic [4:0] tc_q;
    logic       tc_own;
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n) begin
            busy   <= 1'b0;
            c      <= 5'd31;
            probe  <= 5'b00000;
            FOUND  <= 5'd0;
            DONE   <= 1'b0;
            tc_q   <= 5'd0;
            tc_own <= 1'b0;
        end else begin
            busy   <= busy_n;
            c      <= c_n;
            probe  <= probe_n;
            FOUND  <= found_n;
            DONE   <= done_n;
            tc_own <= busy_n | (done_n & req_meta);
            tc_q   <= busy_n ? (c_n & ~probe_n) : found_n;
        end
    end

    always_comb begin
        if (tc_own) TC = tc_q;
        else        TC = TRIM_WORD;
    end

endmodule
