# Design review table

One line for each finding of the plan's design review (DR1 to DR12, "decml design review of the
plan"), with the test or run that shows it and what it showed, or why not yet. Figures come from
the schematic (first-cut transistors, estimated wire loads); each names its run. "Sign-off run"
means `signoff run signoff/decml.toml` of this issue (build/signoff/decml/spec/values.csv);
"unit bench" means a deck in benches/unit/ run by hand with tools/sim.

| finding | test or run | what it showed |
|---|---|---|
| DR1 trim range | trim bench (`trim.code`, `trim.code_swap0/1`; row `dr1_code_in_range`); the replica averages the frozen match and one-bit-miss rows, one comparator | trim codes 5 to 10 over 25 runs (5 corners x 5 samples), both searches' codes printed, never at an end (sign-off run of issue 4, schematic). A sweep of code against the averaged level at every corner is not run yet. |
| DR2 DC path through DML | ML_b stacks end on VSS (blocks/segment.sp); energy bench holds a both-halves-miss key through a 3 ns precharge and prints `energy.precharge_current_ua` (row `dr2_precharge_current`) | 1.03 uA at tt over the last ns of that precharge (leakage; a shared DML would draw ~50 uA a segment); ML energy 1.57 fJ/bit (sign-off run of issue 4, schematic) |
| DR3 kickback against a stiff VREF | per-latch hold cap on the reference input; segment unit bench prints `kick_mv`; glitch bench prints ML_b and the held reference at SAE | kick residue 19-29 mV at tt in the segment unit bench, over the 5 mV budget; the hold cap was re-matched to C(ML_a) + C(ML_b) (~39 fF with the 0.6 um compare drains) because the share device still conducts at the sense instant; 22 mV at tt in the lead's last segment unit-bench run (schematic). Open. |
| DR4 pre-select slower than EVAL | word bench sequences pre-select miss -> full match and -> last-bit miss, prints `word.eval_margin_ps` (row `dr4_eval_margin`); pre-select unit bench at five corners | EVAL 609 to 644 ps after the word's PS_MATCH rise at all five corners (sign-off run of issue 4, schematic): the pre-select now resolves during precharge (its columns' key latch is transparent while SLE is low), so DR4 is a key set-up requirement, shown by the same figure |
| DR5 WORD_OUT cannot show a false miss | word bench scores WORD_OUT and the captured MATCH at the real SLE fall, counts a dip below VDD/2 on a match (`word.search_errors`), prints `word.capture_margin_ps` (row `dr5_capture_margin`); tests/test_post.py plants a late MATCH and a dip | the unit tests count both as errors; capture margin 168 ps at tt, 589 ps at ff_hot; at the three slow corners matching searches miss the SLE fall and count as errors (sign-off run of issue 4, schematic) |
| DR6 benches judged at a guessed code | word, slice, glitch and energy benches each trim on their own replica first (benches/trim_loop.inc, one transient) and print `code` | every such bench prints its code and both searches' codes (sign-off run of issue 4) |
| DR7 faults that miss what is signed off | not built yet: the four faults stand in signoff/pending | - |
| DR8 latch size against V0 and trim budget | word latch input pair one by one, 2 x 0.2 um (blocks/sense_latch.sp); the trim runs twice with the comparator inputs swapped and averages the codes | offset sigma not measured from samples yet; the input cap is a hand estimate (~3.5 fF). Open. |
| DR9 one-bit miss against t_sense at slow corners | compare NMOS >= 0.4 um, footer 2 um; the t_sense chain's falls go through 2-NMOS stacks sized like the cell's; segment unit bench prints both ML_b levels at SAE at tt, ss_cold and sf_hot; the glitch bench prints them too | separation 0.18 VDD (ML_a miss) and 0.16 VDD (ML_b miss) at tt (segment unit bench, lead's last run); ML_b at SAE in the glitch bench: 0.434 / 0.194 V at tt, 0.386 / 0.199 V at sf_hot, 0.387 / 0.149 V at fs_cold (match / bit-0 miss, sign-off run of issue 4). Compare NMOS went to 0.6 um. |
| DR10 share headroom | segment unit bench prints `headroom_mv` = VDD - Vt(MN1) - V0 | 236 mV at tt, 122 mV at ss_cold (first segment build, unit bench); V0 is 0.37-0.40 VDD, above the 0.30-0.36 budget. Open. |
| DR11 VREF decap, string current, settling | ref4 unit bench: string current, taps, settling of 1- and 8-code steps into the bank load; the trim loop gives each step 16 cycles with SLE low | 73 uA at tt, 61 uA at ss_cold; an 8-code step settles to 1 mV in 34.5 ns (tt) and 39.95 ns (ss_cold) of the 40 ns step (ref4 unit bench, h3 runs). Bank VREF with 34 fF hold caps is ~2.2 pF, over the 2 pF budget. Open. |
| DR12 slice bench cost | every bench prints `cpu_s`; README.md lists the CPU time of each bench | slice ~860 s of CPU alone at tt (within 15 min); under 8 parallel jobs it ran past 30 minutes of wall time, so its limit is 100 minutes (README.md) |
