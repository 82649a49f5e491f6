// decml trim search: two 4-bit binary searches of ref4's CODE on the replica's DECIDE, the
// second with the comparator's inputs swapped (SWAP); CODE = their mean, rounded half up, which
// cancels the comparator's offset (DR1, DR8). clk is the search clock (the datasheet's cycle).
// A step: CODE changes on its first edge; SETTLE cycles with SLE low for VREF to settle (R11);
// SEARCHES back-to-back searches, SLE rising on the next SEARCHES edges; DECIDE read READ cycles
// after the last search's SLE rise (R9), on the edge that starts the next step. The first step
// starts on the edge that takes START; a trim takes 8 steps.
`timescale 1ns / 1ps
module trim_fsm #(
    parameter int SETTLE   = 4,  // cycles of VREF settling a step (plan: 4)
    parameter int SEARCHES = 2,  // back-to-back searches a step; DECIDE read on the last
    parameter int READ     = 2   // cycles from the last SLE rise to the read: the replica decides
                                 // up to 3.2 ns after it (ss_cold), 2 cycles at 2.5 ns
) (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       start,   // sampled high on a clk edge: a new trim from that edge
    input  logic       decide,  // replica: average of the match and miss rows above VREF
    output logic       swap,    // comparator inputs exchanged (second search)
    output logic [3:0] code,    // ref4 tap
    output logic       done,    // CODE holds the trimmed result
    output logic       flag     // a search ended at an end of the range (code 0 or 15)
);
    localparam int STEP = SETTLE + SEARCHES - 1 + READ;   // 7 cycles, 17.5 ns
    localparam int CW = $clog2(STEP);

    logic          running;
    logic [CW-1:0] cyc;     // edges since the step's first
    logic [3:0]    acc;     // bits decided so far in this search
    logic [3:0]    bitm;    // the bit under trial (one-hot)
    logic [3:0]    first;   // result of the first (unswapped) search

    wire  [3:0] kept   = decide ? (acc | bitm) : acc;   // DECIDE high: VREF still low, keep the bit
    /* verilator lint_off UNUSEDSIGNAL */
    wire  [4:0] sum    = {1'b0, first} + {1'b0, kept} + 5'd1;   // mean, half up: sum[4:1]
    /* verilator lint_on UNUSEDSIGNAL */
    wire        at_end = (kept == 4'd0) || (kept == 4'd15);
    wire        last   = (cyc == CW'(STEP - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cyc     <= '0;
            acc     <= 4'd0;
            bitm    <= 4'd8;
            first   <= 4'd0;
            swap    <= 1'b0;
            code    <= 4'd8;    // mid-scale until trimmed
            done    <= 1'b0;
            flag    <= 1'b0;
        end else if (!running) begin
            if (start) begin
                running <= 1'b1;
                cyc     <= '0;
                acc     <= 4'd0;
                bitm    <= 4'd8;
                swap    <= 1'b0;
                code    <= 4'd8;
                done    <= 1'b0;
                flag    <= 1'b0;
            end
        end else if (!last) begin
            cyc <= cyc + 1'b1;
        end else begin
            cyc <= '0;
            if (bitm != 4'd1) begin          // next bit of the same search
                acc  <= kept;
                bitm <= bitm >> 1;
                code <= kept | (bitm >> 1);
            end else if (!swap) begin        // first search ends: again, swapped
                first <= kept;
                flag  <= at_end;
                acc   <= 4'd0;
                bitm  <= 4'd8;
                swap  <= 1'b1;
                code  <= 4'd8;
            end else begin                   // second search ends: the mean, half up
                flag    <= flag | at_end;
                swap    <= 1'b0;
                code    <= sum[4:1];
                done    <= 1'b1;
                running <= 1'b0;
            end
        end
    end
endmodule
