decml design review table
=========================

One line for each finding of the reviews: the plan's design review (DR1 to DR12), the
second review of the plan (cases 1 to 3), the review of the first circuit (R1 to R11), the review of
the trim step (T1 to T7) and the review of the drawn core and of the plan revised for speed (R12 to
R19, RV1 to RV5). Each
line gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. Figures name their run (bench, corner, commit) and come from the schematic unless
marked extracted; "sign-off run" is ``signoff run signoff/decml.toml`` of the commit named in
README.md, "unit bench" a deck of benches/unit/ run with ``make unit``.

Severity: high, a wrong search result or a locked row missed; medium, a budget of the plan missed
with the locked row still met; low, cost or documentation.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows
   * - DR1
     - Taps 0.10-0.30 VDD miss both levels; both searches saturate and CODE lands at 7 or 8
       whatever the levels.
     - high
     - Replica of a full-match and a one-bit-miss row frozen at their sense instant and averaged;
       one comparator; 16 taps with an LSB of 0.01 VDD spanning the midpoint.
     - Trim bench prints ``code``, ``code_swap0``, ``code_swap1`` at 5 corners x 5 seeds; own row
       ``dr1_code_in_range`` (2 to 13). Codes 7 to 11 over 25 runs, never at an end (trim bench on the extracted segment, 5 corners x 5 seeds, sign-off run of 901e402).
   * - DR2
     - A key missing both halves joins VDDML to VSS through a shared DML during precharge.
     - high
     - Only the ML_a stacks end on the footed DML; the ML_b stacks end on VSS.
     - Energy bench holds that key through a 3 ns precharge; own row ``dr2_precharge_current``
       (5 uA). 1.19 uA at tt (energy bench, extracted segments, sign-off run of 901e402).
   * - DR3
     - The latch's kick shifts ML_b but not a stiff VREF.
     - high
     - Per-latch hold cap, cut from VREF while the segment evaluates, matched to what the kick
       sees on ML_b.
     - Segment unit bench prints the kick residue; glitch bench prints ML_b and the held
       reference at SAE. Hold cap ~59 fF: residue -4.4 to +9.4 mV over the corners on the extracted segment (7.1 at ss_cold, 9.4 at fs_cold; signoff/segment.toml's bench); open.
   * - DR4
     - The pre-select settles after EVAL at skewed corners and pulses EN0 on a matching word.
     - high
     - The pre-select resolves in precharge (key latches transparent while SLE is low); EVALB
       follows the segment columns' launch.
     - Word bench: pre-select miss then full match, then last-bit miss; own row
       ``dr4_eval_margin`` (EVALB fall after PS_MATCH, >= 60 ps). 521 ps at tt, 258 ps at ss_cold, 399 ps at fs_cold (word bench, sign-off run of 901e402).
   * - DR5
     - WORD_OUT alone cannot show a late or missing match.
     - high
     - The word bench scores WORD_OUT and the captured MATCH at the real SLE fall and counts a
       WORD_OUT dip on a match.
     - tests/test_post.py plants a late MATCH and a dip; own row ``dr5_capture_margin``. 315 ps at tt, 3 ps at sf_hot; no figure at ss_cold and fs_cold, where the search is too slow (pending; sign-off run of 901e402).
   * - DR6
     - Benches judged at a guessed code.
     - high
     - Every bench that judges a sense decision trims on its own replica first.
     - Word, slice, glitch and energy benches print the code they chose.
   * - DR7
     - A fault that misses what is signed off.
     - medium
     - Faults patch a copy of schematic and layout script alike, sized from a run.
     - [[fault]] entries of signoff/segment.toml. F1 (the t_sense chain's stack stages at twice their width; the layout script reads the sizes, so schematic and layout change alike) fails the extracted segment's separation row (0.111-0.113 VDD at ff_hot and sf_hot on a patched copy, against 0.14); F3 (the array's ML_b line not drawn) is caught by LVS; F2 and F4 are not built. An earlier F1 (the chain left out) aimed at enable_glitch was not caught and is replaced.
   * - DR8
     - A large latch pair pulls V0 down; a small one raises the offset.
     - high
     - Word latch input counted in C(ML_b); the trim searches twice with the comparator swapped.
     - Latch unit bench, 30 seeded samples at tt and ss_cold. Input 3.8 fF; sigma 4.5 mV at ss_cold, 8.4 at tt (budget 6); at this input capacitance 6 mV at tt was not reached (doc/failures.md); open.
   * - DR9
     - The one-bit ML_a miss is too slow for t_sense at slow corners.
     - high
     - Compare NMOS 0.6 um, footer 2 um; t_sense from stages that fall through 2-NMOS stacks.
     - Segment unit bench and glitch bench print both ML_b levels at SAE. Separation at SAE 0.142-0.187 VDD over the corners on the extracted segment (signoff/segment.toml's row, 0.14); 244 mV at ss_cold in the glitch bench.
   * - DR10
     - Share headroom: V0 near VDD - Vt(MN1) follows Vt.
     - medium
     - V0 0.30-0.36 VDD, MN1 >= 1 um.
     - Segment unit bench prints V0 and the headroom. V0 0.343-0.359 VDD; headroom 158 mV at ss_cold (segment unit bench).
   * - DR11
     - VREF decap, string current and settling.
     - medium
     - Kick kept off VREF by the hold caps; string and mux resistance set VREF's time constant.
     - ref4 unit bench; trim bench steps the code. String 137-197 uA; one-code step within 0.43 mV; tau 6.0-7.9 ns (ref4 unit bench), 5.7-8.4 ns extracted (signoff/ref4.toml); open.
   * - DR12
     - The slice bench's cost.
     - low
     - Every bench prints ``cpu_s``; README sums them.
     - README, CPU table. Slice 862-1527 s of CPU a run over the corners (cap 420; sign-off run of 901e402); open (pending cpu_budget).
   * - Case 1
     - A DC path through a shared DML in precharge.
     - high
     - Already handled by DR2.
     - As DR2.
   * - Case 2
     - Reference taps that reach neither level.
     - high
     - Already handled by DR1.
     - As DR1.
   * - Case 3
     - Function rows that score only WORD_OUT.
     - high
     - Fixed in the word bench (as DR5).
     - As DR5.
   * - R1
     - The match level follows the stored data: 560 mV with ML_b don't-cares against the
       replica's 433 mV (trim bench, tt, first circuit).
     - high
     - Search-line device on the match line, data device at the foot (cells/tcam16t.sp); one
       mid-node joins ML whatever the cell stores.
     - Trim bench judges the segment with ML_a half don't-care, ML_b half don't-care and the
       replica's pattern. Pattern dependence within 8 mV of the three patterns (trim bench); the idle state, not the pattern, sets the worst error.
   * - R2
     - The search misses 1.6 ns at every slow corner (2.38 ns at ss_cold, first circuit).
     - high
     - Stage budgets at ss_cold; SLE buffer, EVALB and EN0 in fewer stages; segment resized.
     - Word bench prints ``sle_to_en0_ps``, ``segment1_ps``, ``segment2_ps``, ``miss_to_out_ps``
       at every corner. SLE to EN0 614-648 ps at ss_cold (budget 420); one segment 872 ps on the schematic with the drawn loads, 743 ps extracted (budget 400; segment unit bench); seven attempts in doc/failures.md. Pending; two proposed overlaps of the second segments are reviewed below and not built.
   * - R3
     - The replica's miss row freezes 53 mV above the segment's.
     - high
     - Each replica row sees a word segment's EN gate, ML_b load and SAE timing.
     - Trim bench prints both replica levels beside the segment's. Share gate frozen off sa1, a join gate and a common-mode comparator input: match row -0.5 to -3.4 mV, miss row -3.2 to +8.3 mV of the schematic segment's at every corner (trim bench, nominal); Each row is now the segment itself (simulated extracted, its latch's clock low): match row -0.5 to -15.4 mV, miss row -1.0 to -12.6 mV of the extracted segment's (trim bench nominal; over 10 mV at ss_cold and ff_hot), ref_error 15.5-25.1 mV nominal. Open (pending replica_tracking).
   * - R4
     - The word does not reset within the cycle after a miss at the slow corners.
     - high
     - Faster precharge and latch reset.
     - Word bench: full match after a both-halves miss, at every corner. No dip at tt after the both-halves miss (word bench, tt); segment reset within the cycle at every corner (segment unit bench).
   * - R5
     - CI does not fit a 2-core machine.
     - medium
     - KLU, reltol 1e-3 on the sign-off decks, 4-cycle trim steps (R11).
     - README, CPU table. Static search lines in the trim phase (-21% of it) and a 200 ps maximum step (-16% of the judged run); the whole CI is still about twice the 160 CPU-minutes; open (pending cpu_budget).
   * - R6
     - No glitch figure at ss_cold: the operating point fails.
     - high
     - Every generated deck starts from a supply ramped from 0 (the operating point is the
       all-off state), latches reset by their own clocks; searches wait for VREF.
     - Glitch bench at every corner. Glitch bench prints at every corner: 0.0024-0.0090 VDD on the extracted segment (sign-off run of 901e402).
   * - R7
     - The word latches' offset is in no figure.
     - high
     - Offset sigma from seeded samples; the glitch bench runs 5 samples at every corner.
     - Own row ``r7_decision_errors`` (glitch, 5 samples, every corner); latch unit bench. 0 errors at every corner, nominal and 5 samples, on the extracted segment; decision margin 43-108 mV (sign-off run of 901e402).
   * - R8
     - The documents speak of the work.
     - low
     - One doc/ folder; runs named by bench, corner and commit.
     - This table; doc/failures.md.
   * - R9
     - The ML_a match level depends on search history.
     - high
     - The replica decides on the second of two back-to-back searches; mid-nodes are shared
       diffusion with no contact.
     - Trim bench: back-to-back and after a long idle. After a long idle the midpoint sits 11-30 mV above the back-to-back one (the ML_a mid-nodes creep up, and the miss cell charges DML in precharge); a trim-target offset of 0.018 VDD centres between the two: worst 28.0 mV nominal at ss_cold, 18.4-32.4 mV over 5 samples there (trim bench). Open (ref_centre pending).
   * - R10
     - The t_sense rule left the latch no input.
     - high
     - One rule: separation = 2 x (trim error + kick residue + 4 sigma offset + V_res).
     - Latch unit bench; glitch bench prints the separation and the margin at SAE; segment unit bench prints the margin over the rule. Extracted, the rule holds with +3.3 mV to spare at ss_cold; on the schematic +6 to +49 mV at sigma 8.8 mV (segment unit bench).
   * - R11
     - The CI budget did not hold the benches it listed.
     - medium
     - VREF's time constant <= 4 ns; 4 cycles a trim step.
     - ref4 unit bench; README, CPU table. Trim steps of 6 cycles (two searches, 4 settling); tau 6.0-7.9 ns (ref4 unit bench, ~60 fF hold caps), 5.7-8.4 ns extracted; 4 ns needs <= ~2.3 pF on VREF or twice the string current. Open.

Review of a proposed change: speculative share in the second segments
----------------------------------------------------------------------

The segment's sense path, resized at every corner, still takes 738 ps from EN_IN to its output at
ss_cold (segment unit bench, schematic) against the plan's 400 ps, so two changes were proposed and
reviewed before any was built, by one reviewer who read only the specification and the plan:

- A: the second segments (A2, B2) release precharge, share and run their t_sense chain from EN0
  with the first segments; only their latch clock waits for the first segment's MATCH.
- B: a one-stage second-segment enable, NOR of the first latch's internal node and EN0's
  complement, in place of the nand2 and inverter.

A is a change of the architecture (the match line no longer cascades; only the decision does); B
is a circuit change that adds a latch port. Findings, with the failing case as reported:

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 42

   * - Finding
     - Failing case
     - Severity
     - Fix asked for
   * - A1
     - The second segment's sense instant lands about 300 ps after the replica's freeze (MATCH_1
       plus its gate): with MN1 still open the miss level keeps falling, so at ss_cold, B1
       matching and bit 0 missing, the midpoint at B2's latch sits tens of mV below the trimmed
       VREF and ref_centre (30 mV) fails on the critical segment.
     - high
     - Freeze each second segment at its own chain's SAE, with a hold cap resized to C(ML_b), or
       delay the replica's freeze by a first segment.
   * - A2
     - Not enough alone: the schematic estimate of 1.54 ns at ss_cold scaled by the plan's
       extraction allowance is about 1.8 ns, past 1.6 ns; a full match after a pre-select miss
       is captured as a miss.
     - high
     - Meet the 400 ps segment budget first; A then serves the 1.2 ns stretch row.
   * - A3
     - The enable-glitch row loses its object: a glitch on MATCH_1 passes straight into the second
       latch's clock once its chain has fired (still safe: MISS_1 marks the word).
     - medium
     - Measure the glitch at the second latch's clock gate with the latch as load.
   * - A4
     - Every pre-select match recharges four ML_a lines: twice the VDDML peak at the SLE fall.
     - low
     - Check the 300 ps precharge at ss_cold with VDDML wire resistance.
   * - A5
     - Under an LFSR stream a speculative second segment nearly always misses and dumps
       Ca VDD^2 (~16 fJ): ~0.5 fJ/bit, the whole LFSR budget; the full-match bench also gains
       ~0.5 fJ/bit of recharge.
     - medium
     - Recount on transistors; refit the model.
   * - B1
     - The tapped latch node's polarity is not named: a node that resets low rises with the common
       mode before the split, and a NOR on it pulses the next enable on a one-bit miss.
     - high
     - Tap a node that resets high and falls only on a match; show the glitch within 0.35 VDD.
   * - B2
     - A NOR load on one latch node unbalances every word latch: an offset the trim cannot see.
     - medium
     - A matched dummy load on the other node, the same in the replica's comparator.
   * - B3
     - A NOR2 rises through series PMOS into the EN load; the saving is unproven.
     - low
     - Show at least 50 ps by simulation before building.

Outcome: neither is built. A waits for the 400 ps segment budget and the customer's agreement on
the words "cascaded match line"; B is built only with B1 and B2 answered and its saving shown.

Review of a proposed change: second segments frozen at their own sense instant
-------------------------------------------------------------------------------

With the drawn segment's wire loads the segment takes 872 ps from EN_IN to its output at ss_cold
on the schematic and 743 ps extracted (segment unit bench), against the plan's 400 ps; seven
options were tried (doc/failures.md). A change answering finding A1 above was proposed and
reviewed before anything was built, by one reviewer who read only the specification and the
plan, by hand estimates:

- P1: A2 and B2 release precharge, share and run their t_sense chain from EN0 with FRZ high, so
  their levels freeze at their own sense instant as the replica's rows do; their latch clock is
  their own SAE and the first segment's MATCH.
- P2 (a resize): compare stacks 0.6 -> 1.2 um. P3 (a resize): a stronger EN0 driver.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 42

   * - Finding
     - Failing case
     - Severity
     - Fix asked for
   * - P1.1
     - A full match is captured as a miss: MATCH_A2/B2 arrive about 1.92 ns after the SLE rise at
       ss_cold on the schematic, past the at most 1.9 ns of SLE high in a 2.5 ns cycle; about
       0-50 ps to spare with P2 and P3.
     - high
     - P2, P3 and SLE to EN0 within its 420 ps budget first; show capture_margin_ps at ss_cold.
   * - P1.2
     - The clock gate adds about 430 ps only to keep a cascade in name: a second segment's MISS is
       valid without MATCH_1, and the captured MATCH already needs all four segments.
     - low
     - None within P1's aim; a fully parallel word (about 1.55 ns schematic) departs further from
       the specification's words, so only the customer can choose it.
   * - P1.3
     - EN0 drives four EN buffers instead of two: +30-60 ps on a path already 194 ps over budget.
     - medium
     - An EN0 driver a branch, and the delay in the estimate.
   * - P1.4
     - The second latch fires with MN1 off, so its kick sees about 20 fF of ML_b against a hold cap
       matched to about 31 fF: about 16 mV of residue against 5 mV, and the R10 separation grows
       by about 22 mV.
     - medium
     - FRZ high on all four segments and one hold cap matched to C(ML_b) plus the latch input.
   * - P1.5
     - One trim code would serve segments deciding on unfrozen (A1, B1) and frozen (A2, B2)
       levels, and the trim bench measures at the word's SAE, not at SAE and MATCH_1.
     - medium
     - As P1.4 (one sampling mode), and the trim bench at the real clock instant.
   * - P1.6
     - A frozen level droops while the second latch waits: about 1 mV at ff_hot, up to about
       5 mV behind a slow first latch.
     - low
     - Book it in the trim's freeze term; check at ff_hot with the longest wait.
   * - P1.7
     - The enable-glitch row read on A2's EN_IN (now EN0) would read about 0 and mean nothing; at
       a skewed corner a glitch within 0.35 VDD can still send a runt clock to latch 2 (safe:
       MISS_1 still fires).
     - medium
     - Measure the glitch on MATCH_1 at the clock gate, loaded by it.
   * - P1.8
     - LFSR energy about 1.0 fJ/bit, about 1.3 with P2 (stretch row 1.2); full match about
       2.6 fJ/bit (limit 6). P2 adds about 1 fF a cell on ML, the cell grows by about 1.5 um2
       and the R9 mid-node charge grows.
     - medium
     - Recount on transistors.

The reviewer's estimate with P1, P2 and P3 on extracted segments is about 1.66 ns (1.58 to 1.75)
at ss_cold, with no margin for corners or seeds; the plan's cascade with P2, P3 and SLE to EN0 at
its 420 ps budget about 1.62 ns, which bringing C(ML) back toward its 31 fF budget (45-50 fF
measured) and a shorter latch output stage would close while keeping the specification's words.
P1 does not meet "two parallel branches of two cascaded 16-bit segments" (the match lines no
longer cascade, only the decisions), and it moves the glitch that the specification names away
from the next stage's enable.

Outcome: P1 is not built. In order: SLE to EN0 within 420 ps, P2 and P3, C(ML) toward its budget
and a shorter latch output stage, then the cascade re-measured on extracted segments; only if it
still misses 1.6 ns do P1 and the fully parallel word go to the customer as a written deviation
request, with P1.1 to P1.7 answered.

Review of the trim FSM's step (7 cycles, DECIDE read two cycles after the second SLE rise)
------------------------------------------------------------------------------------------

The change was built (rtl/trim_fsm.sv, READ = 2) before this review, which one reviewer made from
the specification and the plan alone. Its findings, T1 to T7, with what stands:

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows
   * - T1
     - ss_cold trims one code high: VREF 32.0 mV from the midpoint (limit 30), 21.0 mV with the
       former 6-cycle stand-in sequence.
     - high
     - None yet: the cause is T2. ref_centre stays pending with this figure.
     - Trim bench, ss_cold, nominal, FSM in the loop (runs of 6a9ea35's tree).
   * - T2
     - The replica comparator does not resolve within its clock-high window near the threshold at
       ss_cold: the last step's decision lands on its clock's fall (margin 0.6 ps), and an
       unresolved step leaves the SR latch's previous bit.
     - high
     - Not built: a comparator clock that outlasts the rows' reset, DECIDE cleared at each step's
       start and a "resolved" output to the FSM; a change to the replica's timing and the FSM's
       ports, to be planned and reviewed first. Pending (replica_decide).
     - Trim bench, ss_cold: rep_decide_ns 3.34, rep_decide_margin_ps 0.6 (run of 6a9ea35's tree
       with the margin measure mended).
   * - T3
     - DECIDE's valid instant was not defined in the plan; decision time grows without bound as
       the input shrinks.
     - medium
     - The read edge is defined in rtl/trim_fsm.sv and doc/datasheet.md (two cycles after the
       second SLE rise); trim_flow constrains DECIDE at 1.25 ns after the edge before the read,
       0.7 ns after the latest decision seen (ss_cold). No synchroniser: DECIDE is held by the
       SR latch from 1.7 ns before the read edge at ss_cold. A decision later than that is T2.
     - trim_flow: +0.096 ns setup at the slow Liberty with the 5% derate.
   * - T4
     - With the plan's ports the host counts cycles from START to place SLE; a host one cycle off
       reads the wrong search.
     - high
     - The cycle-exact sequence is in the datasheet (trim sequence) and the FSM's header; a step
       strobe or an FSM-driven trim SLE is a port change to the plan, not built. Every trimming
       bench places SLE by that sequence.
     - Trim, word, slice, glitch and energy benches: DONE raised and CODE read at every corner run
       on this tree (tt, ss_cold).
   * - T5
     - VREF settles over 4 cycles with tau 6.5-9.1 ns: 21-33 % of a code step left; a larger step
       (the restart at code 8 after the first search) leaves more.
     - high
     - Pending (vref_tau): the plan's 4 ns needs the bank's hold-cap load or the string resistance
       halved.
     - ref4 configuration (extracted tau); trim_rtl sweeps tau 2-10 ns on the model; the
       1,000-draw record (doc/trim_draws.md) counts the draws whose code moves with VREF's lag.
   * - T6
     - The trim's duration and the wait before the first search were not stated.
     - medium
     - Datasheet: DONE 56 cycles (140 ns) after START's edge; wait 45 ns after DONE (5 time
       constants at 9.1 ns) before the first search, since the mean can lie several codes from
       the last code tried.
     - trim_rtl checks DONE at every cycle against its own count.
   * - T7
     - The RTL bench's model must carry DECIDE's latency, its hold and an unknown DECIDE at power-up.
     - medium
     - model/replica_model.sv takes DECIDE a set time after each SLE rise and holds it; the reset
       test drives the inputs X and toggling. An unresolved comparator is not modelled (T2).
     - trim_rtl: 0 failures in Icarus and Verilator; reset_unknown_outputs 0.

Review of the drawn core, the model and the logic (R12 to R19) and of the plan revised for speed (RV1 to RV5)
------------------------------------------------------------------------------------------------------------

Figures are from ``signoff sim`` runs of the benches named, at the corner named, nominal, on the
commit named (the segment and ref4 extracted, the periphery schematic), or from the clean-clone
sign-off run named in README.md; every time is taken from the SLE pin.

.. list-table::
   :header-rows: 1
   :widths: 6 26 6 26 36

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run, and what it shows
   * - R12
     - The key flops' launch sat in the search path: SLE to EN0 672 ps at ss_cold from the
       buffered net, and the search missed 1.6 ns at three corners.
     - high
     - Mended: every column latches its key while SLE is low (blocks/sl_driver.sp,
       psl_driver.sp), on branches of the macro's SLE tree of their own (blocks/sle_tree.sp);
       blocks/timing.sp is the pin buffered onto EVALB with no launch replica; the pre-select's
       PS_MATCH from a nor4 of its group misses beside the nand4-inv-nand4 path to !PS_MATCH.
     - Word bench: SLE pin to EN0 310 ps at ss_cold, 206 at tt (clean-clone sign-off run of
       e7b0711); dr4_eval_margin 172 ps at ss_cold, taken on the later of PS_MATCH and !PS_MATCH,
       with a search whose key arrives at the 0.75 ns set-up and one whose next key arrives 0.45 ns
       after the rise, both scored in search_errors at every corner.
   * - R13
     - The trim centres a moving target (levels after a long idle against back to back).
     - high
     - Not in this step: DML's own precharge device and the mid-nodes are the next step's (plan,
       section 7, item 5). ref_centre stays pending with its figures.
     - Trim bench prints each case back to back and after the long idle: the one-bit miss 28-40 mV
       higher after the idle, the match 7-18 mV (25 samples, clean-clone sign-off run of e7b0711).
   * - R14
     - CI did not fit a 2-core machine: 443 CPU-minutes on a clean clone.
     - high
     - Partly mended: r7_decision_errors judged on the trim bench's draw (its six latches read as
       the capture takes them), so the glitch bench runs nominal (30 to 5 runs); the FSM's clock a
       digital d_osc and a 500 ps maximum step in every trim transient; the trim bench's trim
       transient at reltol 1e-3 with trtol 1, its judged searches at 1e-4. Not enough: see cpu_budget.
     - Trim bench 268 to 207 CPU-s at tt and 303 to 192 at ss_cold with identical codes and
       ref_error (fe3cbe6 against 93a3397); the whole clean-clone ``.ci/run`` 443 to 267.7 CPU-minutes
       (e7b0711), about 134 minutes on 2 cores: pending cpu_budget.
   * - R15
     - The replica comparator decided on its clock's fall at ss_cold (0.6 ps).
     - high
     - Not in this step (next step's, with the FSM's READ). Pending as replica_decide.
     - Trim bench prints rep_decide_margin_ps: 612-788 ps at ss_cold over 5 samples (clean-clone
       sign-off run of e7b0711; last step only).
   * - R16
     - One segment 833 ps in the word at ss_cold against 520.
     - high
     - Open. A pass of the sense path (compare stacks 1.2 um, share device 3 um, t_sense stages 2.1
       um, enable gates 1.6/1.6 and 2.4/4.8 um) took it from 857 to 815 ps (segment unit bench,
       extracted, 7991fba) but left the replica's frozen match row 106 mV low, so the trim failed
       (doc/failures.md); only its ML_b reset is built. Pending as segment_speed.
     - Segment unit bench (signoff/segment.toml): EN_IN to MATCH 736 ps, to the next EN_IN 876 ps at
       ss_cold; the word bench's segment1_ps 849 ps (clean-clone sign-off run of e7b0711).
   * - R17
     - The trim leaves too little room at 1.32 V.
     - medium
     - Not in this step (after R13).
     - Datasheet tables (make datasheet-runs), not rerun in this step.
   * - R18
     - Repairs: the datasheet's key timing, the replica's enable-gate comment, two readers of the
       FSM's timing parameters.
     - low
     - Mended: doc/datasheet.md gives KEY's set-up (0.75 ns) and hold (0.45 ns) to the SLE pin's
       rise and the pin's capacitance; blocks/replica.sp says what its enable gate is; decml/fsm.py
       is the one reader (benches/trim_rtl.py, tools/trim_draws.py).
     - tests/test_fsm.py; trim_rtl 0 failures (e6fa58b, tt).
   * - R19
     - Every figure was timed from the output of the macro's own SLE buffer (318 ps after the pin
       at tt, 545 at ss_cold).
     - high
     - Mended: the benches drive the pin (sle_pin, 200 Ohm, 50 ps edge) into the SLE tree and the
       timing block; decml/post.py times every search, stage, capture and DR4 figure from the pin;
       the pin takes 43-46 fF (limit 50).
     - tests/test_post.py (timed from the pin); word bench at every corner in the sign-off run;
       preselect unit bench for the pin's capacitance (9066a1e).
   * - RV1
     - The key latches could close after the evaluation starts.
     - high
     - Mended: KCKP and KCK are branches of their own; the datasheet's hold (0.45 ns) covers them.
     - Word bench prints latch_close_to_en0_ps: the latches close 25-58 ps before EN0 over the five
       corners (clean-clone sign-off run of e7b0711); the hold search decides right at tt, ff_hot,
       sf_hot and fs_cold; at ss_cold its capture fails with the other matches (B2 late, R16).
   * - RV2
     - A second segment may start under-precharged after a miss.
     - high
     - Partly: the second segments reset with EN0 (as built); WORD_OUT is raised by EVAL in
       precharge. ML_a of B2 at the SLE rise after a last-bit miss is still far below VDDML where
       B2 decides late (pending, precharge_b2).
     - Word bench prints mla_b2_droop_pct: 0.5 % at tt, 0.06 % at ff_hot, 9.7 % at sf_hot, 49.9 % at
       fs_cold, 90.8 % at ss_cold (clean-clone sign-off run of e7b0711), against the plan's 1.5 %.
   * - RV3
     - History remains with DML defined.
     - high
     - Not in this step (with R13).
     - Trim bench, each case back to back and after the long idle.
   * - RV4
     - The search-time sum does not close; the capture fails first.
     - high
     - Stages re-summed from the pin; the capture clock is the tree's CCK branch and the captured
       MATCH is read 0.8 ns after the pin's fall. The segments are still over their budget (R16).
     - Word bench: sle_to_en0_ps, segment1_ps, segment2_ps, miss_to_out_ps and capture_margin_ps at
       every corner (README); crossings at ss 1.08 V 85 C not rerun in this step.
   * - RV5
     - The CPU budget did not hold the listed runs.
     - high
     - As R14.
     - README: ``time bash .ci/run`` of the clean-clone run and each bench's cpu_s.
   * - D1
     - Documents read wrong: vref_step_settle as settling, the slow-process miss as ss_cold's alone, the search time without its load.
     - medium
     - Reworded: README, datasheet, pending.
     - Word bench at ss 1.08 V 85 C, 24e8e11: 12 errors.
