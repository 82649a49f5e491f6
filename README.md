# decml

decml is a ternary CAM search macro for the longest-prefix-match engine of a packet-forwarding
chip, on IHP SG13G2 at 1.2 V. A word is 80 bits: a static 16-bit pre-select (key bits 79..64)
resolves during precharge, and the other 64 bits evaluate in two parallel branches of two
cascaded 16-bit segments. In each segment a precharged match line ML_a (6 cells) shares its charge
through a series NMOS onto a grounded ML_b (10 cells); a PMOS-input clocked latch compares ML_b
with a reference from a 4-bit rppd string, and that reference is trimmed on a replica word to the
midpoint of the match and one-bit-mismatch levels at the sense instant. That trim is what sets
decml apart: the sense threshold is placed between the two levels by measurement, on chip, at
every corner, instead of a fixed guess plus margin.

```
 SLE pin -> SLE tree: KCKP (16 pre-select key latches), KCK (64 segment key latches), CCK (capture)
         -> timing: the pin buffered onto the bank's EVALB line (three stages, no launch replica)
 KEY[79:0] -> key latches on all 80 columns (transparent while SLE is low: the key settles in
              precharge) -> SL/SLB (80 columns, 18 rows each: 16 words + replica M and X)
 pre-select (16 psel cells + AND tree) -!PS_MATCH-> EN0 = !EVALB & PS_MATCH (one en_gate a word)
                                       -PS_MATCH--> PS_MISS = !EVALB & !PS_MATCH
 EN0 -> [seg A1] -MATCH_A1-> [seg A2] -MATCH_A2-+    MISS_A1, MISS_A2, MISS_B1, MISS_B2, PS_MISS
 EN0 -> [seg B1] -MATCH_B1-> [seg B2] -MATCH_B2-+        -> NOR5 -> WORD_OUT (falls on a miss)
 capture flop at the CCK fall: MATCH = WORD_OUT & MATCH_A2 & MATCH_B2; the NOR5 is held high by EVAL in precharge
 ref4 (16 rppd taps, 16:1 tree mux) -VREF-> per-latch hold switch and cap -> every latch's INN
 replica word (rows M: full match, X: one-bit ML_a miss) frozen at its SAE, ML_b averaged
   -> comparator (inputs swapped on the second search) -> DECIDE -> trim search -> CODE[3:0]
```

## Results

Figures from the clean-clone sign-off run of commit e7b0711 (`time bash .ci/run` in a fresh clone
with an empty HOME on 8 cores: `signoff run` on each configuration of signoff/, the run CI
repeats; 39 minutes, 266.6 CPU-minutes of user and 1.1 of system time). The segment and ref4 are
the extracted layouts (layout keys in signoff/decml.toml); the rest of the word, the periphery, the
SLE tree and the replica's periphery are schematic with estimated wire loads (the replica's rows
are the extracted segment). Every time is taken from the SLE pin (node sle_pin, the input of the
macro's SLE tree and timing block). "pending" rows stand in signoff/pending with their reason.
Nominal runs unless samples are named.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | status |
|---|---|---|---|---|---|---|---|
| function_tt: word searches, typical (16 searches) | 0 errors | 0 | | | | | met |
| function: word searches, every corner | 0 errors | 0 | 12 | 0 | 0 | 0 | pending (slow process at 1.08 V: ss_cold, and 12 errors at 85 C, below the table) |
| search_time from the SLE pin (extracted segments), ns | 1.6 | 1.162 | none | 0.825 | 1.459 | 1.524 | pending (slow process at 1.08 V: none at ss_cold nor at 85 C) |
| stages from the pin: SLE pin to EN0 / first segment / second segment / MISS_B2 to Word_out, ps | plan 350 / 520 / 520 / 60 at ss_cold | 206 / 507 / 379 / 69 | 310 / 849 / none / none | 156 / 353 / 265 / 51 | 249 / 629 / 481 / 100 | 256 / 692 / 499 / 78 | pending (segment_speed) |
| dr4_eval_margin (own row): EVALB after the later of PS_MATCH and !PS_MATCH, key at the SLE pin's fall or at the 0.75 ns set-up | >= 60 ps | 366 | 172 | 457 | 296 | 241 | met |
| dr5_capture_margin (own row), from the pin | >= 0 ps | 489 | none | 821 | 227 | 111 | pending (slow process at 1.08 V: none at ss_cold nor at 85 C) |
| key latches' closing before EN0 (word bench), ps | - | 36 | 58 | 25 | 38 | 49 | - |
| ML_a of B2 at the SLE rise after the last-bit miss, below VDDML (worst over the searches), % | plan 1.5 | 0.5 (4.8) | 90.8 (95.1) | 0.06 (1.3) | 9.7 (25.1) | 49.9 (67.1) | pending (precharge_b2) |
| slice_match: 16 x 16 slice match vector | 0 bits | 0 | 0 | 0 | 0 | 0 | met |
| enable_glitch (extracted segment) | 0.35 VDD | 0.0025 | 0.189 | 0.016 | 0.006 | 0.007 | met |
| decision margin at SAE, glitch bench (mV) | - | 123 | 107 | 107 | 92 | 120 | - |
| r7_decision_errors (own row): the trim bench's six latches, 5 samples | 0 | 0 | 0 | 0 | 0 | 0 | met |
| its decision margin, mV / slack to the capture, ps (5 samples) | - | 89-98 / 647-675 | 57-92 / 33-88 | 86-94 / 922-950 | 56-70 / 420-471 | 92-105 / 361-392 | - |
| ref_centre: trimmed VREF to the midpoint, 5 samples, FSM in the loop (mV) | 30 | 16.4-27.1 | 20.7-42.0 | 17.6-23.5 | 21.4-30.3 | 16.5-19.7 | pending (3 of 25 over) |
| dr1_code_in_range (own row), codes seen, 5 samples | 2 to 13 | 8-9 | 5-8 | 9-10 | 7-8 | 8 | met |
| ml_energy: full-match search (extracted segments) | 6 fJ/bit | 1.50 | | | | | met |
| dr2_precharge_current (own row) | 5 uA | 1.47 | | | | | met |
| segment_separation (signoff/segment.toml, extracted) | >= 0.14 VDD | 0.166 | 0.177 | 0.144 | 0.150 | 0.187 | met |
| segment EN_IN to MATCH / to the next EN_IN, extracted (segment_tb, ps) | plan 520 to the next EN_IN at ss_cold | | 736 / 876 | | | | pending (segment_speed) |
| vref_step_settle (signoff/ref4.toml, extracted): VREF against the loaded tap it selects, at the same instant, 12.9 ns after a one-code step, mV | 1 mV | 0.21 | 0.24 | 0.16 | 0.22 | 0.25 | settling not met (pending, vref_tau): the sign-off row compares VREF with the loaded tap at the same instant; measured against its settled value, a one-code step does not settle to 1 mV within a trim step |
| VREF time constant, extracted (ns) | plan 4 | 7.6 | 9.1 | 6.5 | 8.7 | 7.3 | pending (vref_tau) |
| trim_rtl_bench / trim_rtl_reset (no corners) | 0 / 0 | 0 / 0 | | | | | met |
| trim_flow: route violations / worst slack slow / fast, 5% derate | 0 / >= 0 / >= 0 | 0 / +0.096 ns / +0.092 ns | | | | | met |
| model_agreement: model against transistor search time (model / transistor ns) | 10 % | 0.72 % (1.169 / 1.161) | 1.93 % (1.938 / 1.901) | 0.53 % (0.822 / 0.818) | 0.62 % (1.460 / 1.469) | 1.24 % (1.522 / 1.503) | met |
| lfsr_energy_stretch (model; stretch) | 1.2 fJ/bit | 0.011 | | | | | met |

At the slow process and 1.08 V the search does not finish within 1.6 ns, and searches fail, at 85 C
as well as at -20 C (ss_cold). At ss_cold the first segment takes 849 ps from EN0 to B2's enable and
B2 decides after the SLE fall (segment_speed): of its 12 errors, 7 capture MATCH = 0 on a
match, 3 leave Word_out high on a miss and 2 dip Word_out to 0.35 V on a match right after a miss
whose MISS resets late. At 85 C (word bench, `signoff sim signoff/decml.toml word --corner ss_cold
--at temp=85`, nominal, extracted segments, commit 24e8e11) the first segment takes 822 ps and 10
of the 16 searches are wrong, with 12 errors (code 7): 7 capture MATCH = 0 on a match, 3 leave
Word_out high through SLE high on a miss, and 2 dip Word_out to 0.48-0.49 V on a match right after
a miss. The key latches (R12), the SLE tree and the
timing from the pin (R19) took SLE pin to EN0 to 310 ps at ss_cold (plan 350), where the landed tree
gave 672 ps from its buffered net, 545 ps after the pin.

Crossed corners (doc/crossings.md, `make crossings`) were run on commit 901e402's circuits and not
rerun on this tree.

Faults (clean-clone sign-off run of e7b0711): F1 (the t_sense chain's stack stages at twice their
width) fails segment_separation (0.111 VDD at ff_hot, 0.110 at sf_hot, 0.127 at ss_cold and tt) and
F3 (the array's ML_b line not drawn) fails LVS, both in signoff/segment.toml; F2 (B2's enable
inverter with its PMOS at a tenth of its width) fails model_agreement at ss_cold (12.5 %) and
fs_cold (10.8 %; 9.1 % at tt) and F4 (the trim's mean rounded down) fails trim_rtl_bench (1056
failed checks), both in signoff/decml.toml.

The model (model/word_model.sv, model bench benches/model.py) takes every parameter from block
simulations at the corner: the segment extracted behind the SLE tree, the timing block and the EN0
gate (levels, t_sense, latch delay, the energy of each outcome), SLE pin to EN0, NOR5; it then runs
the word's last-bit-miss search in Icarus and the transistor critical path (SLE pin, timing, EN0, B1
matching, B2 missing bit 0, NOR5) with VREF from a source at the characterised midpoint. The search
lines settle in precharge, so the model's search-line delay is 0. LFSR energy: a 16-word table
shaped like a longest-prefix-match table (tests/cases/lpm_table.txt from tools/make_lpm_table.py:
prefixes of 80, 75, ... 5 bits, don't-cares in one run below each prefix, seed 2612), searched on the
model by an 80-bit Fibonacci LFSR, x^80 + x^79 + x^43 + x^42 + 1, seed 80'h9E3779B97F4A7C152612, 80
shifts a key, 10,000 keys; the figure is mostly the idle segments' leakage, since the pre-select and
the cascade stop most words.

The trim FSM (rtl/trim_fsm.sv) runs in the loop of every bench that trims, through ngspice's
d_cosim with Icarus. The replica's rows are the drawn segment itself (its latch's clock held low),
simulated extracted. The replica comparator's margin to its clock's fall, measured in the last step
only, is 612-788 ps at ss_cold over the samples (trim bench, rep_decide_margin_ps; pending
replica_decide until every step is measured and the clock is re-timed). The segment unit bench on
the extracted segment at ss_cold (signoff/segment.toml): t_sense 470 ps, EN_IN to MATCH 736 ps, to
MISS 686 ps, MATCH to the next EN_IN 140 ps, V0 0.325 VDD, share headroom 204 mV, kick residue
10.8 mV (budget 5), reset within 710 ps of the 900 ps precharge.

## Tools

- `signoff` (installed on the machine, `signoff help`) is the project's sign-off; the project
  needs it and does not change it. Only a last line of `SIGNOFF PASS` is signed off; today
  `signoff run signoff/decml.toml` ends `SIGNOFF OPEN`, with every unmet row in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (PSP 103 models through OSDI);
  KLayout's Python module (klayout.db) for the layout, Magic and netgen through signoff.
- Python 3 with numpy and pytest (`make test` installs them from PyPI where they are missing);
  matplotlib for `make datasheet` (installed by that target).
- Icarus Verilog and Verilator (trim_rtl, d_cosim), Yosys and OpenROAD-flow-scripts at
  `$FLOW_HOME` (trim_flow).

## Two commands

On a fresh clone (the machine has ngspice, signoff, KLayout's Python module and the kit):

    make search    # the critical 80-bit word, written, trimmed on its replica and searched at tt:
                   # prints the code, search_errors, search_time_ns, each stage's delay, margins
    make test      # pytest, the layout (build/gds/), then `signoff run` on every configuration

`.ci/run` runs `make test` and prints signoff/pending. Hand runs: `make unit BENCH=segment_tb
CORNER=ss_cold` (benches/unit/units.toml, outside CI), `make crossings` (doc/crossings.md).

## Blocks (ports as built)

Columns: `COLS` stands for the 96 column ports of a 16-column block, grouped by kind with the local
bit 0..15 in each group: `BL1_0..15 BL1B_0..15 BL2_0..15 BL2B_0..15 SL_0..15 SLB_0..15`.

| file | block | ports as built | differs from the plan |
|---|---|---|---|
| cells/tcam16t.sp | 16T NOR TCAM cell: two 6T SRAMs, two 2-NMOS compare stacks (0.6 um) | WL BL1 BL1B BL2 BL2B SL SLB ML DML VDD VSS | - |
| cells/psel_cell.sp | pre-select bit: 12T storage, static AOI22, MB high on a match | WL BL1 BL1B BL2 BL2B SL SLB MB VDD VSS | - |
| blocks/sl_driver.sp | segment column: key latch transparent while its clock (KCK) is low, two latch nodes (KEY and !KEY, a weak long-channel keeper), SL/SLB one stage from them, write bit-line drivers | KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS | SLE is the tree's KCK branch |
| blocks/psl_driver.sp | pre-select column: key latch as sl_driver's with heavier SL/SLB drivers for the psel AOI load, and bit-line drivers | KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS | new block; SLE is the tree's KCKP branch |
| blocks/wl_driver.sp | word-line driver | SEL WE WL VDD VSS | - |
| blocks/ml_share.sp | MP1, MN1, MN2, footer MN3, EN buffer, t_sense chain, VREF hold switch | EN MLA MLB DML SAE VREF VREFH FRZ VDDML VDD VSS | FRZ added: with FRZ high (the replica's rows) the share device turns off as the t_sense chain's sa1 rises, two gates before SAE (freeze); the word ties it to VSS |
| blocks/sense_latch.sp | PMOS-input double-tail latch, outputs reset low; 4 x 0.13 um input pair, 8 um tail | INP INN SAE MATCH MISS VDD VSS | double-tail rather than StrongARM (doc/failures.md) |
| blocks/ref4.sp | 100 rppd units of 4.5 x 1 um (taps 0.18-0.33 VDD, LSB 0.01 VDD), one NMOS switch a tap | CODE3 CODE2 CODE1 CODE0 VREF VDD VSS | - |
| blocks/preselect.sp | 16 psel_cell, AND tree to !PS_MATCH (nand4-inv-nand4) and a nor4 of the group misses to PS_MATCH, EN0 and PS_MISS gates off EVALB | WL COLS EVALB EN0 PS_MISS VDD VSS | EVALB (active low) in place of EVAL: EN0 one stage after the bank's line |
| blocks/segment.sp | 16 tcam16t (6 on ML_a, 10 on ML_b), ml_share, sense_latch, ~59 fF hold cap; wire loads from the drawn segment | WL COLS EN_IN VREF VREFH FRZ MLB SAE SAEL MATCH MISS VDDML VDD VSS | FRZ, MLB, SAE, VREFH brought out (replica, probes); the latch's clock SAEL is a port, tied to SAE by the word and to VSS by the replica's rows |
| blocks/replica.sp | rows M and X, each a segment (FRZ high: frozen at sa1; latch clock low), join gate and averaging switches, trim-target offset on CN, swap pair, comparator | WLM WLX COLS EN_IN SWAP VREF DECIDE VDDML VDDP VSS | supply named VDDP (an ngspice trap, doc/failures.md) |
| blocks/word.sp | pre-select, segments A1 A2 B1 B2, NOR5 gated by EVAL, capture flop on CCK | WL, 480 column ports (as COLS over bits 0..79), EVALB CCK VREF WORD_OUT MATCH VDDML VDDC VSS | core supply named VDDC (an ngspice trap, doc/failures.md); generated |
| blocks/timing.sp | the SLE pin buffered onto the bank's EVALB line in three stages (the last a 40 um NMOS and a 40 um PMOS, each with its own pre-driver); EVAL for the hold switches | SLE EVAL EVALB VDD VSS | no launch replica: the key is on the search lines before the SLE rise |
| blocks/sle_tree.sp | the macro's SLE tree off the pin: KCKP (pre-select key latches), KCK (segment key latches), CCK (capture) | SLE KCK KCKP CCK VDD VSS | new block (R19, RV1): the search path leaves the pin at timing's first stage |
| blocks/gates.sp | static gates shared by the periphery, the word's EN0 gate (en_gate) | - | - |
| layout/segment.py | klayout.db script: tcam16t, the 16-cell array, sense_latch, t_sense chain, the rest of ml_share in one band, its match-line devices over the ML_a / ML_b boundary, hold cap; ref4 | build/gds/*.gds | cell 27.5 um2 (plan 16) |



## Benches

Every bench that judges a sense decision trims first on its own replica (DR6), with the trim FSM
rtl/trim_fsm.sv in the loop through d_cosim (Icarus; the deck's .control compiles it with
benches/trim_fsm_cosim.sv, its one-input-vector, one-output-vector shell, and benches/trim_read.inc
reads CODE once DONE is high): eight steps of 7 cycles at 2.5 ns (two 4-bit binary searches, the
second with the comparator's inputs swapped), each step 4 cycles with SLE low for VREF, two
back-to-back searches (SLE high 1.6 ns), DECIDE read two cycles after the second SLE rise (R9, R11).
The trim runs as one transient of the trim circuit; the judged run then starts from the code that
the FSM holds. The FSM's clock is a digital oscillator (d_osc) straight into d_cosim, and each trim
transient runs with a 500 ps maximum step: a SLE-low cycle costs 5 time points instead of 34.
`xtrtol=7` keeps ngspice's analog step control with the XSPICE devices in the sense decks
(doc/failures.md); the trim bench's own trim transient runs at reltol 1e-3 with trtol 1 and its
judged searches at 1e-4 with trtol 7 (the same codes and levels within 0.8 mV of 1e-4 throughout).
A trim holds one key, so in the trim phase of the generated decks each search line is held by a
copy of sl_driver's output stage from the key's level (the key latches would only pass it), as in
the trim bench. Every generated deck drives the macro's SLE pin (node sle_pin) through 200 Ohm
with a 50 ps edge into the SLE tree (blocks/sle_tree.sp) and the timing block, and every figure of
the word, energy, slice and glitch benches is timed from that pin. Every generated deck starts from supplies ramped from 0 (R6) and
waits 28 ns for VREF before its first search. The sign-off decks run with `method=gear reltol=1e-3 klu`: against
1e-4 the glitch bench at tt took 192 s of CPU instead of 427 s, with ML_b levels within 7 mV and the
same code and decisions (hand runs of the glitch deck at tt).

| bench | what it holds and does | prints | plan cap |
|---|---|---|---|
| word | the 80-bit critical word with its 80 column drivers (key latches), word-line driver, SLE tree, timing, replica, ref4, the bank's other hold caps on VREF and the other words' EVALB load; writes, trims, 16 searches (full match, don't-care match, last-bit miss after matches, pre-select misses, ML_b miss, both-halves miss, full match after it, a full match right after a last-bit miss, a full match whose key arrives at the datasheet's latest set-up, one whose next key arrives at the earliest hold and a miss searched with that key); each key reaches the KEY pins at the SLE pin's fall unless the case says set-up or hold | search_errors, search_time_ns, sle_to_en0_ps, segment1_ps, segment2_ps, miss_to_out_ps, capture_margin_ps, eval_margin_ps (DR4 on the later of PS_MATCH and !PS_MATCH), the key latches' opening and closing from the pin and their closing before EN0, ML_a of B2 at the SLE rise below VDDML (after the last-bit miss and worst), code: every time from the SLE pin | 7 min |
| slice | 16 words x segment A1, the rest of each word line as loads, the replica on the same columns, ref4; writes a 16-word pattern with don't cares (tests/cases/slice.json), trims, 16 searches; the expected vector from decml/tcam.py | match_errors, code | 7 min |
| glitch | one segment, its EN0 gate, the next segment as the load of MATCH, replica, ref4; trims; full match, one-bit ML_a miss at bit 0, full match; nominal at every corner (the sense decision under mismatch is judged on the trim bench's draw) | enable_glitch_vdd, separation_mv, decision_margin_mv, decision_errors, levels at SAE, code | 1.5 min |
| energy | the word bench's circuit; a key missing both halves held through a 3 ns precharge, then a full match | ml_energy_fj_per_bit, precharge_current_ua, code | 3 min |
| trim | command (benches/trim.py): ref4 with the bank's hold caps, replica, the critical segment B2 at its worst stored patterns (ML_a half don't-care, ML_b half don't-care, the replica's), back-to-back and after a long idle; each of its six latches read 50 ps before the SLE fall, as the capture takes it (row r7_decision_errors, over the same nominal runs and samples as ref_centre) | ref_error_mv (worst) and each case's, code, replica and segment levels, decision_errors, decision_margin_mv, decision_slack_ps | 1.5 min |
| trim_rtl | command, no corners (benches/trim_rtl.py): rtl/trim_fsm.sv on model/replica_model.sv (ref4's taps, VREF's lag, the rows' levels, the comparator's offset and swap) in Icarus and in Verilator over 192 cases, expected codes from its own Python search; the Icarus reset test (benches/trim_reset_tb.sv) | failures, reset_unknown_outputs | 1 min |
| model | command (benches/model.py): block simulations of the extracted segment and the periphery at the corner give the model's parameters; the model in Icarus and the transistor critical path run the last-bit-miss search; the LFSR stream on the model | search_time_error_pct, search_time_model_ns, search_time_transistor_ns, lfsr_energy_fj_per_bit | 2 min |
| trim_flow | command, no corners (benches/trim_flow.py): Yosys (read_slang) and the stock OpenROAD flow on sg13g2_stdcell (flow/trim_fsm/), OpenSTA at the slow and fast Liberty one at a time with the SDC's 5% derate | route_violations, worst_slack_slow_ns, worst_slack_fast_ns | 10 min |
| segment_tb (signoff/segment.toml) | the extracted segment alone: 8 searches, levels at SAE, kick residue, reset | decisions_ok, sep_vdd, each stage | - |
| ref4_tb (signoff/ref4.toml) | extracted ref4 into the bank's hold caps: string current, taps, VREF against the loaded tap after a one-code step | err_12to11_mv, tau | - |

CPU a run (ngspice's own count, `cpu_s`) in the clean-clone sign-off run of commit e7b0711 on 8
cores, tt / ss_cold / ff_hot / sf_hot / fs_cold: word 481 / 415 / 499 / 436 / 451 s (cap 420); slice
887 / 794 / 961 / 827 / 846 s (cap 420); glitch 146 / 131 / 150 / 148 / 153 s, nominal only (cap 90);
trim 212-269 s over its 25 runs (cap 90); energy 261 s at tt (cap 180); model 47-56 s; trim_flow 93 s;
trim_rtl 12 s. The benches' cpu_s sum to 235 CPU-minutes (466 in the clean-clone run of fe3cbe6:
trim 103 against 169, glitch 12 against 135, slice 72 against 105, word 38 against 45), and the
whole `.ci/run` took 39 minutes and 267.7 CPU-minutes of user and system time, against 443 for
fe3cbe6. Halved, that is about 134 minutes on a 2-core machine: over CI's 120 and over the plan's
160 (200 at most) CPU-minutes (pending, cpu_budget). What remains is mostly the trim's 16 searches
(about 73% of its time points), in the 25 trim runs and in each of the 16 sense runs, and the
slice's judged searches (about 700 s a run at tt).

## Layout

`make layout` runs layout/segment.py (one klayout.db script) into build/gds/ and writes the LVS
copies of the schematics (build/lvs/: the schematics less their estimated wire loads, which only
the schematic simulations use). signoff/segment.toml and signoff/ref4.toml (kind analog) check DRC
in KLayout, LVS in netgen, Magic extraction (capacitance only), and one row on the block alone;
signoff/segment.toml also holds faults F1 (the t_sense chain's stack stages at twice their width,
caught by its separation row) and F3 (the array's ML_b line not drawn, caught by LVS).
signoff/decml.toml gives both blocks their layout keys, so the word, slice, glitch, energy and
trim benches simulate the extracted segment and ref4, the replica's two rows included (each row is
the segment itself, its latch's clock held low). The drawn segment is
3409 um2; its cell 27.5 um2 (plan 16). Wiring per net and the layout's options tried are in
doc/failures.md.
doc/segment_layout.png and doc/ref4_layout.png come from `python3 layout/segment.py --png`.

## Files

- cells/, blocks/: one block a file, hand-written SPICE with the reason for each size beside the
  device. blocks/word.sp is generated by tools/gen_benches.py (its 480 column ports).
- benches/: the sign-off decks (word, slice, glitch, energy: generated by tools/gen_benches.py from
  tests/cases/), the trim command bench (benches/trim.py, benches/trim.cir), the FSM's d_cosim
  shell and result reader included by every trimming deck (benches/trim_fsm_cosim.sv,
  benches/trim_read.inc), the logic's benches (trim_rtl, trim_flow), the post script
  (benches/post.py), and in benches/unit/ the block benches with their hand-run configuration
  units.toml.
- rtl/trim_fsm.sv: the trim FSM (synthesisable SystemVerilog); flow/trim_fsm/: its flow
  configuration and SDC; model/: the real-number models (word_model.sv: the word; replica_model.sv:
  ref4 and the replica).
- tools/: the bench generator, the cases, crossings, the trim on the model over 1,000 draws
  (`make trim-draws`, doc/trim_draws.md) and the datasheet's runs and plots (`make datasheet-runs`,
  `make datasheet`, doc/datasheet.md).
- decml/: match semantics (tcam.py), waveform measurements (wave.py), the benches' figures
  (post.py); tests/ holds their tests, tests/cases/ the search patterns (tools/make_cases.py) and
  tests/faults/ the planted faults.
- layout/: segment.py and its scratch configurations (cell, array, latch), run by hand.
- signoff/: decml.limits.toml (a copy of the locked limits, never edited), decml.toml, segment.toml,
  ref4.toml, pending (the one list of unmet rows and unbuilt parts).
- doc/: design_review.rst (the review table), failures.md, crossings.md (when made), layout PNGs.
