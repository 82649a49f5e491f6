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

This is the first cut (issue 4): the whole search path in hand-written SPICE at first-cut
transistor sizes, working at the typical corner, with the replica trim in the loop. Nothing is
drawn yet; corners, mismatch and layout are the next issues.

```
 KEY[79:0] -> key latches (79..64, transparent while SLE low) and key flops (63..0, on SLE rise)
              -> SL/SLB (80 columns, 18 rows each: 16 words + replica M and X)
 SLE -> timing: EVAL = SLE + replica of the segment columns' SL launch + margin
 pre-select (16 psel cells + AND tree) -PS_MATCH-> EN0 = EVAL & PS_MATCH;  PS_MISS = EVAL & !PS_MATCH
 EN0 -> [seg A1] -MATCH_A1-> [seg A2] -MATCH_A2-+    MISS_A1, MISS_A2, MISS_B1, MISS_B2, PS_MISS
 EN0 -> [seg B1] -MATCH_B1-> [seg B2] -MATCH_B2-+        -> NOR5 -> WORD_OUT (falls on a miss)
 capture flop at SLE fall: MATCH = WORD_OUT & MATCH_A2 & MATCH_B2
 ref4 (16 rppd taps, 16:1 tree mux) -VREF-> per-latch hold switch and cap -> every latch's INN
 replica word (rows M: full match, X: one-bit ML_a miss) frozen at its SAE, ML_b averaged
   -> comparator (inputs swapped on the second search) -> DECIDE -> trim search -> CODE[3:0]
```

## Results

Every locked row and the project's own rows, worst value at each corner (mismatch rows: worst of 5
fixed-seed samples), all from the **schematic** (first-cut transistors, estimated wire loads), from
the sign-off run of issue 4 (`signoff run signoff/decml.toml` on a clean clone, the run CI repeats),
except the slice row, from `signoff sim signoff/decml.toml slice` of the same commit (the whole run
had the slice time out at 30 minutes under 8 parallel jobs; its limit is now 100 minutes).
"pending" rows stand in signoff/pending with their reason; "not built" rows have no bench yet.

| row | limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | status |
|---|---|---|---|---|---|---|---|
| function_tt: word searches, typical | 0 errors | 0 | | | | | met |
| function: word searches, every corner | 0 errors | 0 | 7 | 0 | 7 | 7 | pending |
| slice_match: 16 x 16 slice match vector | 0 bits | not finished | 256 | not finished | not finished | not finished | pending |
| search_time: SLE to Word_out fall (extracted in the spec; schematic here) | 1.6 ns | 1.46 | none | 1.04 | none | none | pending |
| search_time_stretch | 1.2 ns | 1.46 | none | 1.04 | none | none | stretch, unmet |
| enable_glitch (extracted in the spec; schematic here) | 0.35 VDD | 0.0028 | no figure | 0.0042 | 0.0030 | 0.0029 | pending |
| ref_centre: trimmed VREF to midpoint, 5 samples | 30 mV | 23.2 | 34.2 | 15.8 | 34.4 | 23.9 | pending |
| ml_energy: full-match search | 6 fJ/bit | 1.57 | | | | | met |
| lfsr_energy_stretch (model) | 1.2 fJ/bit | | | | | | not built (stretch) |
| model_agreement | 10 % | | | | | | not built, pending |
| trim_rtl_bench, trim_rtl_reset | 0 | | | | | | not built, pending |
| trim_flow_violations, _slack_slow, _slack_fast | 0, >= 0 ns | | | | | | not built, pending |
| dr4_eval_margin (own row) | >= 60 ps | 644 | 609 | 631 | 631 | 616 | met |
| dr5_capture_margin (own row) | >= 0 ps | 168 | none | 589 | none | none | pending |
| dr2_precharge_current (own row) | 5 uA | 1.03 | | | | | met |
| dr1_code_in_range (own row), codes seen | 2 to 13 | 7-8 | 5-7 | 9-10 | 8-9 | 5-6 | met |

"none": the search did not finish inside the 1.6 ns SLE-high window, so no figure was printed.
The trim codes in every bench sit mid-range (5 to 11 over all corners), so the 16 taps (0.20 to
0.35 VDD, 0.01 VDD a step) span the midpoint with spare codes both sides. The slow corners miss
because two cascaded segments take 0.5 to 0.7 ns each there after EN0; that, the latch offset
(DR8), the kick residue (DR3) and the replica's timing against the word's (ref_centre) are the
next issue's work with the layout.


## Tools

- `signoff` (installed on the machine, `signoff help`) is the project's sign-off; the project
  needs it and does not change it. Only a last line of `SIGNOFF PASS` is signed off; today the run
  ends `SIGNOFF OPEN`, with every unmet row in signoff/pending.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (PSP 103 models through OSDI).
- Python 3 with numpy and pytest.

## Two commands

On a fresh clone (the machine has ngspice, signoff and the kit):

    make search    # the critical 80-bit word, written, trimmed on its replica and searched at tt:
                   # prints the code, search_errors, search_time_ns and the margins
    make test      # pytest, then `signoff run` on every configuration in signoff/

`.ci/run` installs the Python packages, runs `make test` and prints signoff/pending.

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
| blocks/ml_share.sp | MP1, MN1, MN2, footer MN3, EN buffer, t_sense chain, VREF hold switch | EN MLA MLB DML SAE VREF VREFH FRZ VDDML VDD VSS | FRZ added: the replica turns its share device off at its own SAE (freeze); the word ties it to VSS |
| blocks/sense_latch.sp | PMOS-input double-tail latch, outputs reset low | INP INN SAE MATCH MISS VDD VSS | double-tail rather than StrongARM (docs/failures.md) |
| blocks/ref4.sp | 100 rppd units (taps 0.20-0.35 VDD, LSB 0.01 VDD), 4-level NMOS tree mux | CODE3 CODE2 CODE1 CODE0 VREF VDD VSS | - |
| blocks/preselect.sp | 16 psel_cell, AND tree, EN0 and PS_MISS gating | WL COLS EVAL EN0 PS_MISS VDD VSS | - |
| blocks/segment.sp | 16 tcam16t (6 on ML_a, 10 on ML_b), ml_share, sense_latch, ~39 fF hold cap | WL COLS EN_IN VREF FRZ MLB SAE MATCH MISS VDDML VDD VSS | FRZ, MLB, SAE brought out (replica, probes) |
| blocks/replica.sp | rows M and X, freeze, averaging switches, swap pair, comparator | WLM WLX COLS EN_IN SWAP VREF DECIDE VDDML VDD VSS | - |
| blocks/word.sp | pre-select, segments A1 A2 B1 B2, NOR5, capture flop | WL, 480 column ports (as COLS over bits 0..79), EVAL SLE VREF WORD_OUT MATCH VDDML VDDC VSS | core supply named VDDC (an ngspice trap, docs/failures.md); generated |
| blocks/timing.sp | EVAL = SLE + replica of a segment column's SL launch + margin | SLE EVAL VDD VSS | follows the search lines, not PS_MATCH, since the pre-select resolves in precharge |
| blocks/gates.sp | static gates shared by the periphery | - | - |


## Benches

Every bench that judges a sense decision trims first on its own replica (DR6): the trim search of
benches/trim_loop.inc runs as one transient of eight trim steps (two 4-bit binary searches, the
second with the comparator's inputs swapped; 42.5 ns a step, so VREF settles for 16 cycles), then
the bench's own run uses the code found. Each bench prints `cpu_s`, ngspice's own count.

| bench | what it holds and does | prints | CPU a run at tt (schematic, hand runs of this issue) | plan budget |
|---|---|---|---|---|
| word | the 80-bit critical word with its 80 column drivers (16 key latches, 64 key flops), word-line driver, timing, replica, ref4 and the bank's other hold caps on VREF; writes the word and the replica through the drivers, trims (one transient of 8 trim steps on the trim circuit), then 10 searches: full match, don't-care match, last-bit miss after matches, pre-select miss then full match, pre-select miss then last-bit miss, ML_b miss, both-halves miss, full match after it | search_errors, search_time_ns, capture_margin_ps, eval_margin_ps, code, cpu_s | ~400 s | 5 min |
| slice | 16 words x segment A1 with the rest of each word line and the other columns' clock load as estimated loads, the replica on the same columns, ref4; writes a 16-word pattern with don't cares (tests/cases/slice.json), trims, 16 searches; the expected vector is computed by decml/tcam.py | match_errors, code, cpu_s | ~860 s | 15 min |
| glitch | one segment, its EN gate, the next segment as the load of MATCH, replica, ref4; trims; full match, one-bit ML_a miss at bit 0, full match | enable_glitch_vdd, ML_b and the held reference at SAE, code, cpu_s | ~160 s | 1 min |
| energy | the word bench's circuit; a key missing both halves of every segment held through a 3 ns precharge, then a full match | ml_energy_fj_per_bit, precharge_current_ua, code, cpu_s | ~250 s | 2 min |
| trim | command (benches/trim.py): ref4 with the bank's hold caps, replica, the critical segment B2; trims, then searches the full match and the bit-0 miss | ref_error_mv, code, code_swap0/1, both ML_b levels, held reference | ~210 s | 2 min |

The plan's CPU budgets hold for the slice; the word bench takes about 1.4 times its 5 minutes,
glitch about 2.7 times its 1 minute, energy about 2 times and trim about 1.8 times their 2
minutes (hand runs above; under a whole sign-off run on 8 cores each takes 1.5 to 2.5 times as
long). The trim search's eight steps are most of it; the trim FSM in d_cosim is the planned cure.
The whole CI run of this issue took 48 minutes on 8 cores with the slice timing out at 30 minutes;
with its 100-minute limit expect 60 to 80 minutes, over the 30-minute aim and inside CI's 120.


## Files

- cells/, blocks/: one block a file, hand-written SPICE with the reason for each size beside
  the device. blocks/word.sp is generated by tools/gen_benches.py (its 480 column ports).
- benches/: the sign-off decks (word, slice, glitch, energy: generated by tools/gen_benches.py
  from tests/cases/), the trim command bench (benches/trim.py, benches/trim.cir), the trim search
  included by every deck (benches/trim_loop.inc), the post script (benches/post.py) and, in
  benches/unit/, the block benches run by hand (`tools/sim DECK CORNER RUNDIR`).
- decml/: the Python side: match semantics (tcam.py), waveform measurements (wave.py) and the
  benches' figures (post.py); tests/ holds their tests and tests/cases/ the search patterns
  (written by tools/make_cases.py).
- signoff/: decml.limits.toml (a copy of the locked limits, never edited), decml.toml (the
  configuration), pending (the one list of unmet rows and unbuilt parts).
- docs/review.md: the design-review table (DR1 to DR12); docs/failures.md: each design failure
  with its cause and fix; doc/design_review.rst: the second review's cases.
