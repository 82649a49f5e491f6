`timescale 1ns/1ps
// decml model bench: the word model's match-line energy over an LFSR search stream on a 16-word
// longest-prefix-match table (tests/cases/lpm_table.txt, as D1/D2 images lpm_d1.mem and lpm_d2.mem
// that benches/model.py writes into its run folder).
// Keys: an 80-bit Fibonacci LFSR, x^80 + x^79 + x^43 + x^42 + 1 (primitive: period 2^80 - 1),
// seed 80'h9E37_79B9_7F4A_7C15_2612, clocked 80 times a key, so each key is 80 new bits.
// Energy per bit = the sum over searches and words of the four segments' match-line energy by
// outcome (not evaluated included), over searches x 16 words x 64 segment bits.
module model_lfsr_tb;
  localparam int WORDS = 16;
  localparam int KEYS = `WMTB_KEYS;
  logic        sle = 1'b0;
  logic [79:0] key, lfsr = 80'h9E37_79B9_7F4A_7C15_2612;
  logic [79:0] d1 [0:WORDS-1], d2 [0:WORDS-1];
  real         vref = `WMTB_VREF;
  real         total_fj = 0.0;
  int          n_match = 0, n_unknown = 0;

  for (genvar w = 0; w < WORDS; w++) begin : words
    logic word_out, match;
    real  e_fj;
    word_model dut (.sle(sle), .key(key), .d1(d1[w]), .d2(d2[w]), .vref(vref),
                    .word_out(word_out), .match(match), .e_fj(e_fj));
    always @(negedge sle) begin      // after the capture: this search's energy and result
      #0.005;
      total_fj += e_fj;
      if (match === 1'b1) n_match++;
      else if (match !== 1'b0) n_unknown++;
    end
  end

  initial begin
    $readmemh("lpm_d1.mem", d1);
    $readmemh("lpm_d2.mem", d2);
    key = '0;
    for (int k = 0; k < KEYS; k++) begin
      for (int s = 0; s < 80; s++) lfsr = {lfsr[78:0], lfsr[79] ^ lfsr[78] ^ lfsr[42] ^ lfsr[41]};
      #(`WMTB_CY - `WMTB_HI - `WMTB_SETUP);
      key = lfsr;
      #(`WMTB_SETUP);
      sle = 1'b1;
      #(`WMTB_HI);
      sle = 1'b0;
    end
    #0.01;
    $display("lfsr_keys = %0d", KEYS);
    $display("lfsr_word_matches = %0d", n_match);
    $display("lfsr_unknown_captures = %0d", n_unknown);
    $display("lfsr_energy_fj_per_bit = %.6g", total_fj / (KEYS * WORDS * 64.0));
    $finish;
  end
endmodule
