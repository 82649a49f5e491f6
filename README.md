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
 KEY[79:0] -> key latches (79..64, transparent while SLE low) and key flops (63..0, on SLE rise)
              -> SL/SLB (80 columns, 18 rows each: 16 words + replica M and X)
 SLE -> timing: EVALB falls = SLE + replica of the key flops' launch (a nand3 on the bank's line)
 pre-select (16 psel cells + AND tree) -!PS_MATCH-> EN0 = !EVALB & PS_MATCH (one NOR2 a word)
                                                    PS_MISS = !EVALB & !PS_MATCH
 EN0 -> [seg A1] -MATCH_A1-> [seg A2] -MATCH_A2-+    MISS_A1, MISS_A2, MISS_B1, MISS_B2, PS_MISS
 EN0 -> [seg B1] -MATCH_B1-> [seg B2] -MATCH_B2-+        -> NOR5 -> WORD_OUT (falls on a miss)
 capture flop at SLE fall: MATCH = WORD_OUT & MATCH_A2 & MATCH_B2
 ref4 (16 rppd taps, 16:1 tree mux) -VREF-> per-latch hold switch and cap -> every latch's INN
 replica word (rows M: full match, X: one-bit ML_a miss) frozen at its SAE, ML_b averaged
   -> comparator (inputs swapped on the second search) -> DECIDE -> trim search -> CODE[3:0]
```

## Results

Figures from the sign-off run of commit 901e402 (`signoff run` on each configuration of
signoff/, on a clean clone through `.ci/run`, the run CI repeats). The segment and ref4 are the
extracted layouts (layout keys in signoff/decml.toml); the rest of the word, the periphery and the
replica are schematic with estimated wire loads. "pending" rows stand in signoff/pending with
their reason. Nominal runs unless samples are named.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | status |
|---|---|---|---|---|---|---|---|
| function_tt: word searches, typical | 0 errors | 0 | | | | | met |
| function: word searches, every corner | 0 errors | 0 | 7 | 0 | 7 | 7 | pending |
| search_time (extracted segments) | 1.6 ns | 1.37 | none | 0.96 | none | none | pending |
| stages: SLE to EN0 / first segment, ps | budget 420 / 400 at ss_cold | 433 / 495 | 671 / 821 | 308 / 344 | 521 / 612 | 580 / 657 | pending (segment_speed) |
| slice_match: 16 x 16 slice match vector | 0 bits | 0 | 0 | 0 | 0 | 0 | met |
| enable_glitch (extracted segment) | 0.35 VDD | 0.0024 | 0.0046 | 0.0090 | 0.0034 | 0.0047 | met |
| r7_decision_errors (own row): glitch bench, nominal and 5 samples | 0 | 0 | 0 | 0 | 0 | 0 | met |
| decision margin at SAE, glitch bench, nominal and 5 samples (mV) | - | 74-95 | 74-99 | 43-72 | 64-84 | 82-108 | - |
| ref_centre: trimmed VREF to midpoint, 5 samples, FSM in the loop, clean-clone sign-off run of 49692f0 (mV; nominal in brackets, runs of 6a9ea35's tree) | 30 | 24.5-34.9 (25.1) | 15.7-38.7 (32.0) | 15.1-31.9 (15.5) | 20.7-31.6 (21.7) | 14.4-23.8 (15.6) | pending (6 of 25 over) |
| dr1_code_in_range (own row), codes seen, 5 samples, run of 49692f0 | 2 to 13 | 8 | 5-8 | 8-9 | 6-8 | 8 | met |
| ml_energy: full-match search (extracted segments) | 6 fJ/bit | 1.71 | | | | | met |
| dr2_precharge_current (own row) | 5 uA | 1.19 | | | | | met |
| dr4_eval_margin (own row): EVALB after PS_MATCH | >= 60 ps | 521 | 258 | 589 | 455 | 399 | met |
| dr5_capture_margin (own row) | >= 0 ps | 315 | none | 694 | 3 | none | pending |
| segment_separation (signoff/segment.toml, extracted, this tree) | >= 0.14 VDD | 0.165 | 0.161 | 0.142 | 0.149 | 0.190 | met |
| segment EN_IN to output, extracted, this tree (ps) | budget 400 at ss_cold | 424 | 743 | 286 | 532 | 577 | pending (segment_speed) |
| vref_step_settle (signoff/ref4.toml, extracted; one-code step, mV) | 1 mV | 0.21 | 0.24 | 0.16 | 0.22 | 0.25 | met |
| VREF time constant, extracted (ns) | plan 4 | 7.6 | 9.1 | 6.5 | 8.7 | 7.3 | pending (vref_tau) |
| trim_rtl_bench: FSM on the real-number replica, Icarus and Verilator (no corners; run of 6a9ea35's tree) | 0 failures | 0 | | | | | met |
| trim_rtl_reset: unknown outputs after reset, Icarus | 0 | 0 | | | | | met |
| trim_flow: route violations / worst slack slow / fast, 5% derate (routed, extracted logic) | 0 / >= 0 / >= 0 | 0 / +0.096 ns / +0.092 ns | | | | | met |
| model_agreement: model against transistor search time (model bench, extracted segment; model / transistor ns) | 10 % | 1.07 % (1.385 / 1.370) | 1.60 % (2.271 / 2.235) | 0.01 % (0.969 / 0.969) | 1.35 % (1.753 / 1.730) | 0.58 % (1.812 / 1.801) | met |
| lfsr_energy_stretch (model; stretch) | 1.2 fJ/bit | 0.010 | | | | | met |

Crossed corners (doc/crossings.md, `make crossings`, schematic, commit 901e402's circuits): at ss
1.08 V 85 C, ff 1.08 V 85 C, ss with bcs resistors and capacitors and ff with wcs, the segment
decides right and resets (separation 0.160-0.189 VDD, above the rule at each), the pre-select
searches right, and ref4 settles a one-code step within 0.24 mV; no block stops working there.

Faults: F1 (the t_sense chain's stack stages at twice their width) fails segment_separation
(0.111-0.113 VDD at ff_hot and sf_hot on a patched copy) and F3 (the array's ML_b line not drawn)
fails LVS, both in signoff/segment.toml; F2 (B2's enable inverter with its PMOS at a tenth of its
width, a slip that the model's parameters carry) fails model_agreement at ss_cold (11.45 %; 7.92 %
at tt; model bench on a patched copy) and F4 (the trim's mean rounded down) fails trim_rtl_bench
(1056 failed checks on a patched copy), both in signoff/decml.toml.

The model (model/word_model.sv, model bench benches/model.py) takes every parameter from block
simulations at the corner: the segment extracted behind the timing block and the EN0 gate
(levels, t_sense, latch delay, the energy of each outcome), SLE to EN0, NOR5; it then runs the
word's last-bit-miss search in Icarus and the transistor critical path (SLE, timing, EN0, B1
matching, B2 missing bit 0, NOR5) with VREF from a source at the characterised midpoint. The model
runs of the table above are runs of the model bench on the tree of the commit that adds it (by hand,
nominal; about 100 CPU-s each). LFSR energy: a 16-word table shaped like a longest-prefix-match
table (tests/cases/lpm_table.txt from tools/make_lpm_table.py: prefixes of 80, 75, ... 5 bits,
don't-cares in one run below each prefix, seed 2612), searched on the model by an 80-bit
Fibonacci LFSR, x^80 + x^79 + x^43 + x^42 + 1, seed 80'h9E3779B97F4A7C152612, 80 shifts a key,
10,000 keys; the figure is mostly the idle segments' leakage, since the pre-select and the cascade
stop most words (about 0.1 fJ an idle segment a cycle).

The trim FSM (rtl/trim_fsm.sv) runs in the loop of every bench that trims, through ngspice's
d_cosim with Icarus. With it, the trim bench gives nominal ref_error 25.1 / 32.0 / 15.5 / 21.7 /
15.6 mV and code 8 at tt / ss_cold / ff_hot / sf_hot / fs_cold (trim bench, runs of 6a9ea35's tree
before its replica-margin measure was mended); ss_cold trims one code higher than with the former
.control stand-in (doc/failures.md, The trim FSM in the loop). The word bench at tt: 0 errors,
search_time 1.39 ns, code 8 (run of 6a9ea35's tree); the glitch bench at tt: 0 decision errors,
margin 84 mV, separation 257 mV.

The replica's rows are now the drawn segment itself (its latch's clock held low), simulated
extracted: the trim bench gives ref_error 15.5-25.1 mV nominal at the five corners on this tree
(49.7 mV worst with schematic rows in the sign-off run of 901e402); the rows sit -0.5 to -15.4 mV
(match) and -1.0 to -12.6 mV (miss) from the segment's levels, over the 10 mV budget at ss_cold
and ff_hot. The sign-off table above is of 901e402 where not marked otherwise. Segment unit
bench on the extracted segment at ss_cold (signoff/segment.toml, this tree): t_sense 465 ps,
EN_IN to output 743 ps, V0 0.312 VDD, share headroom 216 mV, kick residue 6.5 mV.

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
| blocks/sl_driver.sp | segment column: key flop on the SLE rise (master latch, one slave per polarity), SL/SLB drivers, write bit-line drivers | KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS | - |
| blocks/psl_driver.sp | pre-select column: key latch transparent while SLE is low, SL/SLB and bit-line drivers | KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS | new block: the pre-select resolves during precharge, as the specification says |
| blocks/wl_driver.sp | word-line driver | SEL WE WL VDD VSS | - |
| blocks/ml_share.sp | MP1, MN1, MN2, footer MN3, EN buffer, t_sense chain, VREF hold switch | EN MLA MLB DML SAE VREF VREFH FRZ VDDML VDD VSS | FRZ added: with FRZ high (the replica's rows) the share device turns off as the t_sense chain's sa1 rises, two gates before SAE (freeze); the word ties it to VSS |
| blocks/sense_latch.sp | PMOS-input double-tail latch, outputs reset low; 4 x 0.13 um input pair, 8 um tail | INP INN SAE MATCH MISS VDD VSS | double-tail rather than StrongARM (doc/failures.md) |
| blocks/ref4.sp | 100 rppd units of 4.5 x 1 um (taps 0.18-0.33 VDD, LSB 0.01 VDD), one NMOS switch a tap | CODE3 CODE2 CODE1 CODE0 VREF VDD VSS | - |
| blocks/preselect.sp | 16 psel_cell, AND tree, EN0 and PS_MISS gates (one NOR2 each off EVALB) | WL COLS EVALB EN0 PS_MISS VDD VSS | EVALB (active low) in place of EVAL: EN0 one stage after the bank's line |
| blocks/segment.sp | 16 tcam16t (6 on ML_a, 10 on ML_b), ml_share, sense_latch, ~59 fF hold cap; wire loads from the drawn segment | WL COLS EN_IN VREF VREFH FRZ MLB SAE SAEL MATCH MISS VDDML VDD VSS | FRZ, MLB, SAE, VREFH brought out (replica, probes); the latch's clock SAEL is a port, tied to SAE by the word and to VSS by the replica's rows |
| blocks/replica.sp | rows M and X, each a segment (FRZ high: frozen at sa1; latch clock low), join gate and averaging switches, trim-target offset on CN, swap pair, comparator | WLM WLX COLS EN_IN SWAP VREF DECIDE VDDML VDDP VSS | supply named VDDP (an ngspice trap, doc/failures.md) |
| blocks/word.sp | pre-select, segments A1 A2 B1 B2, NOR5, capture flop | WL, 480 column ports (as COLS over bits 0..79), EVALB SLE VREF WORD_OUT MATCH VDDML VDDC VSS | core supply named VDDC (an ngspice trap, doc/failures.md); generated |
| blocks/timing.sp | EVALB = SLE + replica of the key flops' launch, a nand3 onto the bank's line; EVAL for the hold switches | SLE EVAL EVALB VDD VSS | follows the key flops, not PS_MATCH, since the pre-select resolves in precharge; the EN0 gate stands in for the search-line driver's stage |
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
the FSM holds. `xtrtol=7` keeps ngspice's analog step control with the XSPICE devices in the deck
(doc/failures.md). A trim holds one key, so in the trim phase of the generated decks each search line
is held by a copy of sl_driver's output stage from the key's level (the key flops would only
clock), as in the trim bench. Every generated deck starts from supplies ramped from 0 (R6) and
waits 28 ns for VREF before its first search. The sign-off decks run with `method=gear reltol=1e-3 klu`: against
1e-4 the glitch bench at tt took 192 s of CPU instead of 427 s, with ML_b levels within 7 mV and the
same code and decisions (hand runs of the glitch deck at tt).

| bench | what it holds and does | prints | plan cap |
|---|---|---|---|
| word | the 80-bit critical word with its 80 column drivers, word-line driver, timing, replica, ref4, the bank's other hold caps on VREF and the other words' EVALB load; writes, trims, 10 searches (full match, don't-care match, last-bit miss after matches, pre-select misses, ML_b miss, both-halves miss, full match after it) | search_errors, search_time_ns, sle_to_en0_ps, segment1_ps, segment2_ps, miss_to_out_ps, capture_margin_ps, eval_margin_ps, code | 7 min |
| slice | 16 words x segment A1, the rest of each word line as loads, the replica on the same columns, ref4; writes a 16-word pattern with don't cares (tests/cases/slice.json), trims, 16 searches; the expected vector from decml/tcam.py | match_errors, code | 7 min |
| glitch | one segment, its EN0 gate, the next segment as the load of MATCH, replica, ref4; trims; full match, one-bit ML_a miss at bit 0, full match; nominal and 5 seeded samples at every corner | enable_glitch_vdd, separation_mv, decision_margin_mv, decision_errors, levels at SAE, code | 1.5 min |
| energy | the word bench's circuit; a key missing both halves held through a 3 ns precharge, then a full match | ml_energy_fj_per_bit, precharge_current_ua, code | 3 min |
| trim | command (benches/trim.py): ref4 with the bank's hold caps, replica, the critical segment B2 at its worst stored patterns (ML_a half don't-care, ML_b half don't-care, the replica's), back-to-back and after a long idle | ref_error_mv (worst) and each case's, code, replica and segment levels | 1.5 min |
| trim_rtl | command, no corners (benches/trim_rtl.py): rtl/trim_fsm.sv on model/replica_model.sv (ref4's taps, VREF's lag, the rows' levels, the comparator's offset and swap) in Icarus and in Verilator over 192 cases, expected codes from its own Python search; the Icarus reset test (benches/trim_reset_tb.sv) | failures, reset_unknown_outputs | 1 min |
| model | command (benches/model.py): block simulations of the extracted segment and the periphery at the corner give the model's parameters; the model in Icarus and the transistor critical path run the last-bit-miss search; the LFSR stream on the model | search_time_error_pct, search_time_model_ns, search_time_transistor_ns, lfsr_energy_fj_per_bit | 2 min |
| trim_flow | command, no corners (benches/trim_flow.py): Yosys (read_slang) and the stock OpenROAD flow on sg13g2_stdcell (flow/trim_fsm/), OpenSTA at the slow and fast Liberty one at a time with the SDC's 5% derate | route_violations, worst_slack_slow_ns, worst_slack_fast_ns | 10 min |
| segment_tb (signoff/segment.toml) | the extracted segment alone: 8 searches, levels at SAE, kick residue, reset | decisions_ok, sep_vdd, each stage | - |
| ref4_tb (signoff/ref4.toml) | extracted ref4 into the bank's hold caps: string current, taps, one-code settling | err_12to11_mv, tau | - |

CPU a run (ngspice's own count, `cpu_s`) in the sign-off run of commit 901e402 on 8 cores (shared
for part of the run with a hand run of `make crossings`), tt / ss_cold / ff_hot / sf_hot /
fs_cold: word 916 / 834 / 953 / 827 / 847 s (cap 420); slice 1439 / 1289 / 1527 / 862 / 893 s (cap
420); glitch 173 / 138 / 177 / 145 / 159 s nominal, 135-177 s over the samples (cap 90); energy
247 s at tt (cap 180); trim 208-261 s (cap 90). With 5 word, 5 slice, 30 glitch (5 nominal, 25
mismatch samples), 1 energy and 25 trim runs the sum is about 350 CPU-minutes; `.ci/run` took
52 minutes and 320 CPU-minutes of user time in all. That is about twice the plan's 160: CI needs
8 cores to finish within its 120 minutes (pending, cpu_budget). The word and slice runs took
425-588 and 844-1134 s in the previous sign-off run, on the schematic segment with unshared cores;
how much of the rise is the extracted segment and how much the shared cores was not separated.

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
