`timescale 1ns/1ps
// decml model bench: the word model's last-bit-miss search after two matching searches, at the
// transistor bench's SLE timing. Stored word: bit i = i mod 2, no don't-cares; the last search's
// key differs in bit 0 only (ML_a of B2). Timing and VREF come from benches/model.py (the run
// folder's word_model_params.svh). Prints search_time_model_ns and model_search_errors.
module model_search_tb;
  logic        sle = 1'b0;
  logic [79:0] key, stored, d1, d2;
  real         vref = `WMTB_VREF;
  logic        word_out, match;
  real         e_fj;
  realtime     t_rise, t_fall;
  int          errors = 0;

  word_model dut (.sle(sle), .key(key), .d1(d1), .d2(d2), .vref(vref), .word_out(word_out),
                  .match(match), .e_fj(e_fj));

  initial begin
    for (int i = 0; i < 80; i++) stored[i] = 1'(i % 2);
    d1 = ~stored;                    // stored 0: D1 = 1
    d2 = stored;                     // stored 1: D2 = 1
    key = stored;
    t_fall = -1.0;
    for (int k = 0; k < 3; k++) begin
      #(`WMTB_T0 + k * `WMTB_CY - `WMTB_SETUP - $realtime);
      key = (k == 2) ? stored ^ 80'd1 : stored;
      #(`WMTB_SETUP);
      sle = 1'b1;
      t_rise = $realtime;
      fork
        begin @(negedge word_out); if (k == 2) t_fall = $realtime; end
        #(`WMTB_HI);
      join_any
      disable fork;
      #(`WMTB_HI - ($realtime - t_rise));
      sle = 1'b0;
      #0.01;
      if (match !== (k < 2)) begin
        errors++;
        $display("search %0d: captured MATCH = %b, expected %b", k, match, k < 2);
      end
    end
    $display("model_search_errors = %0d", errors);
    if (t_fall >= 0.0)
      $display("search_time_model_ns = %.6f", (t_fall - t_rise));
    else
      $display("model: Word_out never falls in the last-bit miss");
    $finish;
  end
endmodule
