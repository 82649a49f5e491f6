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
| ref_centre: trimmed VREF to midpoint, 5 samples, sign-off run of a239e8b (mV; nominal in brackets) | 30 | 22.9-28.5 (25.1) | 15.7-27.8 (21.0) | 15.1-31.4 (15.5) | 19.9-26.0 (17.8) | 14.4-23.8 (15.6) | pending (1 of 25 over) |
| dr1_code_in_range (own row), codes seen | 2 to 13 | 8-9 | 7-8 | 10-11 | 7-9 | 7-8 | met |
| ml_energy: full-match search (extracted segments) | 6 fJ/bit | 1.71 | | | | | met |
| dr2_precharge_current (own row) | 5 uA | 1.19 | | | | | met |
| dr4_eval_margin (own row): EVALB after PS_MATCH | >= 60 ps | 521 | 258 | 589 | 455 | 399 | met |
| dr5_capture_margin (own row) | >= 0 ps | 315 | none | 694 | 3 | none | pending |
| segment_separation (signoff/segment.toml, extracted, this tree) | >= 0.14 VDD | 0.165 | 0.161 | 0.142 | 0.149 | 0.190 | met |
| segment EN_IN to output, extracted, this tree (ps) | budget 400 at ss_cold | 424 | 743 | 286 | 532 | 577 | pending (segment_speed) |
| vref_step_settle (signoff/ref4.toml, extracted; one-code step, mV) | 1 mV | 0.21 | 0.24 | 0.16 | 0.22 | 0.25 | met |
| VREF time constant, extracted (ns) | plan 4 | 7.6 | 9.1 | 6.5 | 8.7 | 7.3 | pending (vref_tau) |
| model_agreement, trim_rtl_bench, trim_rtl_reset, trim_flow rows | | | | | | | not built, pending |

Crossed corners (doc/crossings.md, `make crossings`, schematic, commit 901e402's circuits): at ss
1.08 V 85 C, ff 1.08 V 85 C, ss with bcs resistors and capacitors and ff with wcs, the segment
decides right and resets (separation 0.160-0.189 VDD, above the rule at each), the pre-select
searches right, and ref4 settles a one-code step within 0.24 mV; no block stops working there.

Faults: F1 (the t_sense chain's stack stages at twice their width) fails segment_separation
(0.111-0.113 VDD at ff_hot and sf_hot on a patched copy) and F3 (the array's ML_b line not drawn)
fails LVS, both in signoff/segment.toml; F2 and F4 are not built.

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
- Python 3 with numpy and pytest (`make test` installs them from PyPI where they are missing).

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

Every bench that judges a sense decision trims first on its own replica (DR6): benches/trim_loop.inc
runs the trim FSM's sequence as one transient of eight steps (two 4-bit binary searches, the second
with the comparator's inputs swapped), each step two back-to-back searches at the datasheet's cycle
(2.5 ns, SLE high 1.6 ns) with DECIDE read on the second (R9), then 4 cycles with SLE low for VREF
(15 ns a step). A trim holds one key, so in the trim phase of the generated decks each search line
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
  tests/cases/), the trim command bench (benches/trim.py, benches/trim.cir), the trim search
  included by every deck (benches/trim_loop.inc), the post script (benches/post.py), and in
  benches/unit/ the block benches with their hand-run configuration units.toml.
- decml/: match semantics (tcam.py), waveform measurements (wave.py), the benches' figures
  (post.py); tests/ holds their tests, tests/cases/ the search patterns (tools/make_cases.py) and
  tests/faults/ the planted faults.
- layout/: segment.py and its scratch configurations (cell, array, latch), run by hand.
- signoff/: decml.limits.toml (a copy of the locked limits, never edited), decml.toml, segment.toml,
  ref4.toml, pending (the one list of unmet rows and unbuilt parts).
- doc/: design_review.rst (the review table), failures.md, crossings.md (when made), layout PNGs.
