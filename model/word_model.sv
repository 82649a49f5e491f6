`timescale 1ns/1ps
// decml word: real-number model of one 80-bit word (plan: "Organisation").
// Pre-select bits 79..64; segments A1 = 63..48, A2 = 47..32, B1 = 31..16, B2 = 15..0; in each
// segment bits 5..0 sit on ML_a and 15..6 on ML_b. Units: ns, V, fF, uA, fJ (uA x ns / fF = V).
// Every parameter comes from block simulations at the corner: benches/model.py writes
// word_model_params.svh into its run folder, and the model does not build without it.
`include "word_model_params.svh"

// One segment: ML_a (C_A) shares its charge onto the grounded ML_b (C_B) from EN_IN; SAE comes
// T_SENSE later; the latch compares ML_b with the held reference and fires MATCH or MISS.
module word_model_segment #(
  parameter real VDD      = `WM_VDD,       // core and match-line supply (V)
  parameter real C_A      = `WM_C_A,       // ML_a as the precharge sees it (fF): a match's VDDML
                                           //   charge over VDD - V0 (ML_a, its cells' mid-nodes)
  parameter real C_B      = `WM_C_B,       // ML_b with the latch input (fF), from V0 and C_A
  parameter real I_MISS   = `WM_I_MISS,    // one compare stack's pull on ML_a + ML_b over t_sense (uA)
  parameter real T_SENSE  = `WM_T_SENSE,   // EN_IN to SAE (ns)
  parameter real V_HOLD   = `WM_V_HOLD,    // held reference less VREF at SAE (V): switch charge
  parameter real TAU_L    = `WM_TAU_L,     // latch regeneration (ns)
  parameter real T_LM0    = `WM_T_LM0,     // SAE to MATCH, extrapolated to |dV| = VDD/2 (ns)
  parameter real T_LX0    = `WM_T_LX0,     // SAE to MISS, the same (ns); ML_b still falling
  parameter real E_MATCH  = `WM_E_MATCH,   // VDDML energy of one search by outcome (fJ), each
  parameter real E_MISS_A = `WM_E_MISS_A,  //   after a search that missed both halves
  parameter real E_MISS_B = `WM_E_MISS_B,
  parameter real E_BOTH   = `WM_E_BOTH,
  parameter real E_IDLE   = `WM_E_IDLE     // not evaluated (after not evaluated): leakage
) (
  input  logic        sle,          // a search starts: not evaluated unless EN_IN rises
  input  logic        en,           // EN_IN
  input  logic [15:0] sl,           // search lines (SLB = !SL)
  input  logic [15:0] d1, d2,       // stored cells
  input  real         vref,         // bank reference (V)
  output logic        match = 1'b0,
  output logic        miss = 1'b0,
  output real         e_fj = 0.0    // this search's match-line energy (fJ)
);
  localparam real V0     = VDD * C_A / (C_A + C_B);          // match level: charge sharing
  localparam real DV_BIT = I_MISS * T_SENSE / (C_A + C_B);   // one stack's pull by SAE

  logic [15:0] miss_bits;
  assign miss_bits = (sl & d1) | (~sl & d2);                 // Miss = SL.D1 + SLB.D2
  // Delayed events carry the evaluation count that scheduled them; one from an earlier
  // evaluation (EN fell first) finds the count moved on and drops.
  int unsigned gen = 0, decided = 0;
  logic dec_match, dec_miss;

  always @(posedge sle) e_fj = E_IDLE;

  always @(posedge en) begin : evaluate
    int  n_a, n_b;
    real v_sae, dv, t_latch;
    gen = gen + 1;
    n_a = $countones(miss_bits[5:0]);
    n_b = $countones(miss_bits[15:6]);
    // ML_b at SAE: the shared level, less what the missing cells' stacks pulled by then
    v_sae = V0 - (n_a + n_b) * DV_BIT;
    if (v_sae < 0.0) v_sae = 0.0;
    dv = v_sae - (vref + V_HOLD);                             // latch input against the held reference
    if (n_a == 0 && n_b == 0) e_fj = E_MATCH;
    else if (n_b == 0)        e_fj = E_MISS_A;
    else if (n_a == 0)        e_fj = E_MISS_B;
    else                      e_fj = E_BOTH;
    if (dv > 0.0) begin
      t_latch = T_LM0 + TAU_L * $ln((VDD / 2.0) / dv);
      {dec_match, dec_miss} = 2'b10;
    end else if (dv < 0.0) begin
      t_latch = T_LX0 + TAU_L * $ln((VDD / 2.0) / (-dv));
      {dec_match, dec_miss} = 2'b01;
    end else begin
      t_latch = 0.0;                                          // no input: metastable
      {dec_match, dec_miss} = 2'bxx;
    end
    decided <= #(T_SENSE + t_latch) gen;
  end

  always @(decided) if (decided == gen && en) {match, miss} = {dec_match, dec_miss};

  always @(negedge en) begin                                  // latch reset, outputs low
    match = 1'b0;
    miss = 1'b0;
  end
endmodule

module word_model #(
  parameter real T_SL      = `WM_T_SL,       // SLE rise to the key on a segment search line (ns); 0 with key latches
  parameter real T_EVAL    = `WM_T_EVAL,     // SLE to EVAL: the timing block (ns)
  parameter real T_EN0     = `WM_T_EN0,      // EVAL to EN0 (ns)
  parameter real T_PSMISS  = `WM_T_PSMISS,   // EVAL to PS_MISS (ns)
  parameter real T_GATE    = `WM_T_GATE,     // MATCH to the next segment's EN_IN (ns)
  parameter real T_NOR5    = `WM_T_NOR5,     // a segment's MISS to Word_out falling (ns)
  parameter real T_NOR5_PS = `WM_T_NOR5_PS   // PS_MISS to Word_out falling (ns)
) (
  input  logic        sle,          // search-line enable: one rising edge a search
  input  logic [79:0] key,
  input  logic [79:0] d1, d2,       // stored word: don't care D1 = D2 = 0; 0: D1 = 1; 1: D2 = 1
  input  real         vref,         // reference: ref4's tap at the trimmed code (V)
  output logic        word_out = 1'b1,   // falls on a miss
  output logic        match = 1'b0,      // captured at the SLE fall
  output real         e_fj               // match-line energy of this search, four segments (fJ)
);
  logic [15:0] ps_key = '0;         // pre-select key latch: transparent while SLE is low
  logic [63:0] sl = '0;             // segment search lines: the key latches pass the key while SLE is low, so the
                                    // search lines hold it at the SLE rise (T_SL = 0 from the model bench)
  logic eval = 1'b0, en0 = 1'b0, ps_miss = 1'b0, en_a2 = 1'b0, en_b2 = 1'b0;
  logic match_a1, miss_a1, match_a2, miss_a2, match_b1, miss_b1, match_b2, miss_b2;
  real  e_a1, e_a2, e_b1, e_b2;
  logic ps_match;
  int unsigned gen = 0;             // search count: events of an earlier search drop

  logic [15:0] key_ps;
  assign key_ps = key[79:64];
  always_latch if (!sle) ps_key = key_ps;
  assign ps_match = ~|((ps_key & d1[79:64]) | (~ps_key & d2[79:64]));   // static, resolved in precharge
  always @(posedge sle) sl <= #(T_SL) key[63:0];

  // Delayed events carry the search count that scheduled them; one from an earlier search
  // (SLE fell first) finds the count moved on and drops.
  int unsigned at_eval = 0, at_en0 = 0, at_psmiss = 0, at_en_a2 = 0, at_en_b2 = 0, at_out = 0;

  // EVAL = SLE + T_EVAL; EN0 = EVAL & PS_MATCH; PS_MISS = EVAL & !PS_MATCH
  always @(posedge sle) begin
    gen = gen + 1;
    at_eval <= #(T_EVAL) gen;
  end
  always @(at_eval) if (at_eval == gen && sle) eval = 1'b1;
  always @(posedge eval) begin
    at_en0 <= #(T_EN0) gen;
    at_psmiss <= #(T_PSMISS) gen;
  end
  always @(at_en0) if (at_en0 == gen && sle) en0 = ps_match;
  always @(at_psmiss) if (at_psmiss == gen && sle) ps_miss = ~ps_match;

  // cascades: A2 = MATCH_A1 & EN0, B2 = MATCH_B1 & EN0; a segment whose predecessor missed never
  // evaluates
  always @(posedge match_a1) at_en_a2 <= #(T_GATE) gen;
  always @(posedge match_b1) at_en_b2 <= #(T_GATE) gen;
  always @(at_en_a2) if (at_en_a2 == gen && sle) en_a2 = match_a1 & en0;
  always @(at_en_b2) if (at_en_b2 == gen && sle) en_b2 = match_b1 & en0;

  word_model_segment a1 (.sle(sle), .en(en0),   .sl(sl[63:48]), .d1(d1[63:48]), .d2(d2[63:48]),
                         .vref(vref), .match(match_a1), .miss(miss_a1), .e_fj(e_a1));
  word_model_segment a2 (.sle(sle), .en(en_a2), .sl(sl[47:32]), .d1(d1[47:32]), .d2(d2[47:32]),
                         .vref(vref), .match(match_a2), .miss(miss_a2), .e_fj(e_a2));
  word_model_segment b1 (.sle(sle), .en(en0),   .sl(sl[31:16]), .d1(d1[31:16]), .d2(d2[31:16]),
                         .vref(vref), .match(match_b1), .miss(miss_b1), .e_fj(e_b1));
  word_model_segment b2 (.sle(sle), .en(en_b2), .sl(sl[15:0]),  .d1(d1[15:0]),  .d2(d2[15:0]),
                         .vref(vref), .match(match_b2), .miss(miss_b2), .e_fj(e_b2));

  always @* e_fj = e_a1 + e_a2 + e_b1 + e_b2;

  // NOR5: Word_out falls T_NOR5 after the first MISS (T_NOR5_PS after PS_MISS)
  always @(posedge miss_a1 or posedge miss_a2 or posedge miss_b1 or posedge miss_b2)
    at_out <= #(T_NOR5) gen;
  always @(posedge ps_miss) at_out <= #(T_NOR5_PS) gen;
  always @(at_out) if (at_out == gen && sle) word_out = 1'b0;

  // SLE fall: capture MATCH = Word_out & MATCH_A2 & MATCH_B2 (a latch that never fired reads as a
  // miss), then the chain resets and Word_out is precharged high again
  always @(negedge sle) begin
    match = word_out & match_a2 & match_b2;
    eval = 1'b0;
    en0 = 1'b0;
    ps_miss = 1'b0;
    en_a2 = 1'b0;
    en_b2 = 1'b0;
    word_out = 1'b1;
  end
endmodule
