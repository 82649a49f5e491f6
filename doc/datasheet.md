# decml: ternary CAM search macro, IHP SG13G2, 1.2 V

decml is a bank of 16 ternary CAM words of 80 bits, searched in one cycle for a longest-prefix-match
engine. Each word is a static 16-bit pre-select (key bits 79..64, resolved during precharge) and
two branches of two cascaded 16-bit charge-sharing match-line segments (A1 -> A2 on bits 63..32,
B1 -> B2 on bits 31..0). In a segment, ML_a (6 cells) shares its charge onto the grounded ML_b (10
cells) through a series NMOS; a PMOS-input latch compares ML_b with a reference held on the
segment's own cap. The reference is a 4-bit rppd string, ratiometric to VDD, whose code a trim FSM
(rtl/trim_fsm.sv) finds on a replica word at power-up. A segment whose predecessor missed never
evaluates and spends no match-line energy.

Figures below name their source: schematic, extracted (the drawn segment and ref4, Magic
capacitance extraction, the periphery schematic) or model (model/word_model.sv with parameters
from the model bench's block simulations), and the run that made them. Unmet limits are listed
at the end and in signoff/pending.

## Ports

| port | direction | function |
|---|---|---|
| KEY[79:0] | in | search key, into a latch on every column, transparent while SLE is low and closed by the SLE rise (set-up and hold below) |
| SLE | in | search enable: one rising edge a search; low = precharge. The macro buffers its own SLE (blocks/sle_tree.sp, blocks/timing.sp); every time here is taken at this pin |
| SEL[15:0], WE | in | word select and write enable (one word line during SLE low) |
| W1[79:0], W2[79:0] | in | write data a column: don't care W1 = W2 = 0; stored 0: W1 = 1; stored 1: W2 = 1 |
| WORD_OUT[15:0] | out | falls on a miss; its fall is the search-time edge |
| MATCH[15:0] | out | captured at the SLE fall: WORD_OUT and both branches' last segments matched |
| CLK | in | trim FSM clock: the search clock, one edge a cycle |
| RST_N, START | in | trim FSM reset (asynchronous, active low) and start |
| DONE, FLAG | out | trim finished; a binary search ended at code 0 or 15 (the reference cannot centre) |
| VDD, VDDML, VSS | supply | core supply, match-line precharge supply (the energy figure's), ground |

## Search timing

| parameter | value | note |
|---|---|---|
| cycle | 2.5 ns min (400 Msearch/s) | SLE high 1.6 ns, SLE low 0.9 ns (precharge) |
| KEY[79:0] set-up to the SLE rise | 0.75 ns | the latches pass the key while SLE is low; the search lines, the pre-select and ML_a settle before the rise (R12, DR4). A host that registers the key on the SLE fall meets it with a clock-to-output up to 0.15 ns. Shown by the word bench's search whose key arrives 0.75 ns before the rise: PS_MATCH and !PS_MATCH settled 366 ps before EVALB at tt, 170 ps at ss_cold (word bench, commit 9066a1e) (dr4_eval_margin, 60 ps; schematic periphery, extracted segments) |
| KEY[79:0] hold after the SLE rise | 0.45 ns | covers the latches' clock branches, which close 0.12-0.26 ns after the pin's rise (word bench at ff_hot, tt and ss_cold; RV1). Shown by the word bench's search during which the next key arrives 0.45 ns after the rise: right at tt, ff_hot, sf_hot and fs_cold; at ss_cold the pre-select's outputs stay put through SLE high but the capture fails with the other matches, B2 deciding after the SLE fall (clean-clone sign-off run of e7b0711) |
| SLE input capacitance | 46 fF at ff_hot, 43 fF at ss_cold | the pin's three first stages (timing, the pre-select's and the segment columns' latch branches) and 5 fF of wire (est.): charge over the pin's rise, schematic (benches/unit/preselect_tb.sp by hand, commit 9066a1e); limit 50 fF (R19) |
| SLE to EN0 (a word's segments start) | 0.20 ns at tt, 0.31 ns at ss_cold | word bench, from the pin, schematic periphery, extracted segments (commit 9066a1e) |
| search time, SLE pin's rise to WORD_OUT fall | 1.16 ns at tt; 0.83 ns at ff_hot, 1.46 at sf_hot, 1.52 at fs_cold; not within 1.6 ns at ss_cold | word bench from the SLE pin, extracted segments, clean-clone sign-off run of e7b0711; the curves below are of an earlier tree, timed from the buffered SLE (not rerun) |
| capture | SLE fall | MATCH = WORD_OUT & MATCH_A2 & MATCH_B2; a latch that never fires reads as a miss |

A word resets within the SLE-low time: WORD_OUT high, match lines precharged, latches reset.

## Trim sequence

1. With SLE low, write the table and the replica word (row M the full-match pattern, row X the
   same with a one-bit ML_a mismatch) on the trim key.
2. Release RST_N; CODE is 8 (mid-scale) from reset.
3. Raise START for one CLK edge. The FSM runs 8 steps of 7 CLK cycles (17.5 ns at 2.5 ns): CODE
   changes on a step's first edge; 4 cycles with SLE low let VREF settle; the host raises SLE on
   the step's 5th and 6th edges (two back-to-back searches on the trim key); the FSM reads DECIDE
   two cycles after the second SLE rise, on the next step's first edge. The first four steps are a
   binary search; the next four repeat it with the replica comparator's inputs swapped (SWAP).
4. DONE rises 56 cycles (140 ns) after START, with CODE = the mean of the two results, rounded
   half up, which cancels the comparator's offset; FLAG is high if a search ended at code 0 or 15.
   CODE holds until the next START or reset. Wait 45 ns after DONE (5 of VREF's time constants
   of up to 9.1 ns, extracted) before the first search: the mean can lie several codes from the
   last code tried.

The trim FSM through the stock OpenROAD flow on sg13g2_stdcell, 2.5 ns clock, 5% derate: routed
with no violation; worst slack +0.096 ns at the slow Liberty (setup, DECIDE to CODE), +0.092 ns at
the fast (removal) (bench trim_flow, routed and extracted logic; 23 flip-flops, 2391 um2 of cells).

## Tables over supply and temperature

Typical process; the three supplies at each of three temperatures. The curves beside this file
are made by `make datasheet` from `make datasheet-runs`; the model bench's runs there go through
the same critical path as its sign-off row (model_agreement), with SLE held high long enough for
WORD_OUT to fall, so a search over 1.6 ns is measured rather than missed.

![search time](datasheet_search_time.png) ![levels](datasheet_levels.png) ![energy](datasheet_energy.png)

<!-- tables: tools/datasheet.py -->
Generated by tools/datasheet.py (`make datasheet`) from its runs (build/datasheet/): the trim bench's of tree 6a9ea35, its trim bench as before the last mend of the replica's margin measure (which enters neither code nor error); the model bench's of tree 892fe1c.

Search time, last-bit miss after matches, transistors (model bench's critical path, extracted segments; ns), typical process:

| ns | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 1.773 | 1.356 | 1.098 |
| 27 C | 1.749 | 1.370 | 1.122 |
| 85 C | 1.734 | 1.380 | 1.161 |

The same search on the real-number model (model bench, parameters from its block simulations at the same point; ns):

| ns | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 1.786 | 1.373 | 1.108 |
| 27 C | 1.772 | 1.385 | 1.139 |
| 85 C | 1.753 | 1.393 | 1.169 |

Match-line energy of a full-match search: one segment's full-match energy as the model bench characterises it on the extracted segment, over its 16 bits (fJ/bit):

| fJ/bit | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 1.41 | 1.75 | 2.20 |
| 27 C | 1.46 | 1.84 | 2.27 |
| 85 C | 1.53 | 1.90 | 2.35 |

Trimmed code (trim bench, extracted segment, rows and ref4, FSM in the loop):

| code | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 8 | 8 | 8 |
| 27 C | 8 | 8 | 8 |
| 85 C | 8 | 8 | 8 |

VREF error, worst of the segment's stored patterns, back-to-back and after a long idle (trim bench; mV):

| mV | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 17.9 | 24.2 | 33.5 |
| 27 C | 18.2 | 25.1 | 34.8 |
| 85 C | 15.7 | 22.3 | 31.4 |

At the five locked corners (trim bench, nominal, extracted):

| corner | code | ML_b match (mV) | ML_b miss (mV) | held reference (mV) | VREF error, worst case (mV) |
|---|---|---|---|---|---|
| tt | 8 | 401.5 | 165.5 | 307.7 | 25.1 |
| ss_cold | 8 | 363.3 | 133.2 | 279.8 | 32.0 |
| ff_hot | 8 | 434.2 | 211.9 | 337.1 | 15.5 |
| sf_hot | 8 | 354.1 | 159.5 | 277.9 | 21.7 |
| fs_cold | 8 | 383.8 | 140.5 | 277.1 | 15.6 |
<!-- end of tables -->

## Limits not met

From signoff/pending, with their best figures:

- Search time at the slow corners: one segment takes 743 ps from EN_IN to MATCH/MISS at ss_cold
  (extracted, segment bench; budget 400), so WORD_OUT does not fall within 1.6 ns at ss_cold;
  the searches decide after the SLE fall there (function at every corner, dr5 capture margin).
  At the typical process the search takes 1.73-1.77 ns at 1.08 V (transistors, tables above), also
  over 1.6 ns.
- ref_centre: with the FSM in the loop the trim leaves VREF 32.0 mV from the midpoint at ss_cold
  (nominal) and 31.4-34.8 mV at 1.32 V at the typical process (tables above), against 30 mV: at
  ss_cold the replica comparator's decision can land on its clock's fall (doc/failures.md), and at
  1.32 V the 1-LSB quantisation is 13 mV of the 27 mV budget.
- VREF's time constant 6.5-9.1 ns extracted, against the plan's 4 ns.
- The cell is 27.5 um2 drawn against the plan's 16 um2.
