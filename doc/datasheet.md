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
| search time, SLE pin's rise to WORD_OUT fall | 1.16 ns at tt; 0.83 ns at ff_hot, 1.46 at sf_hot, 1.52 at fs_cold; at the slow process and 1.08 V not within 1.6 ns, and searches fail, at 85 C as well as at -20 C (ss_cold) | search times with WORD_OUT loaded by one inverter and 10 fF, and MATCH by 10 fF (word bench); word bench from the SLE pin, extracted segments, clean-clone sign-off run of e7b0711, and at the slow process, 1.08 V and 85 C `signoff sim signoff/decml.toml word --corner ss_cold --at temp=85` on 24e8e11; at the typical process over 1.08-1.32 V and -20-85 C, 0.93-1.49 ns (tables below) |
| capture | SLE fall | MATCH = WORD_OUT & MATCH_A2 & MATCH_B2; a latch that never fires reads as a miss |

A word resets within the SLE-low time: WORD_OUT high, match lines precharged, latches reset.

## Trim sequence

1. With SLE low, write the table and the replica word (row M the full-match pattern, row X the
   same with a one-bit ML_a mismatch) on the trim key.
2. Release RST_N; CODE is 8 (mid-scale) from reset.
3. Raise START for one CLK edge. The FSM runs 8 steps of 7 CLK cycles (17.5 ns at 2.5 ns): CODE
   changes on a step's first edge; 4 cycles with SLE low for VREF to move to the new tap; the host
   raises SLE on the step's 5th and 6th edges (two back-to-back searches on the trim key); the FSM reads DECIDE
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
Generated by tools/datasheet.py (`make datasheet`) from its runs (build/datasheet/): the trim bench's of tree 63c9598; the model bench's of tree 63c9598.

Search time, last-bit miss after matches, transistors (model bench's critical path, extracted segments; ns), typical process:

| ns | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 1.493 | 1.146 | 0.930 |
| 27 C | 1.475 | 1.161 | 0.954 |
| 85 C | 1.462 | 1.183 | 0.983 |

The same search on the real-number model (model bench, parameters from its block simulations at the same point; ns):

| ns | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 1.502 | 1.157 | 0.936 |
| 27 C | 1.488 | 1.169 | 0.960 |
| 85 C | 1.470 | 1.194 | 1.000 |

Match-line energy of a full-match search: one segment's full-match energy as the model bench characterises it on the extracted segment, over its 16 bits (fJ/bit):

| fJ/bit | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 1.76 | 2.36 | 3.02 |
| 27 C | 1.80 | 2.40 | 3.06 |
| 85 C | 1.84 | 2.45 | 3.13 |

Trimmed code (trim bench, extracted segment, rows and ref4, FSM in the loop):

| code | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 8 | 8 | 8 |
| 27 C | 8 | 8 | 8 |
| 85 C | 8 | 8 | 8 |

VREF error, worst of the segment's stored patterns, back-to-back and after a long idle (trim bench; mV):

| mV | 1.08 V | 1.20 V | 1.32 V |
|---|---|---|---|
| -20 C | 15.0 | 13.2 | 13.3 |
| 27 C | 17.8 | 16.8 | 14.8 |
| 85 C | 20.2 | 20.3 | 19.6 |

At the five locked corners (trim bench, nominal, extracted):

| corner | code | ML_b match (mV) | ML_b miss (mV) | held reference (mV) | VREF error, worst case (mV) |
|---|---|---|---|---|---|
| tt | 8 | 421.3 | 174.8 | 308.6 | 16.8 |
| ss_cold | 8 | 372.9 | 134.8 | 280.8 | 27.1 |
| ff_hot | 9 | 462.7 | 227.6 | 350.7 | 16.3 |
| sf_hot | 8 | 371.2 | 168.4 | 278.8 | 20.7 |
| fs_cold | 8 | 389.3 | 139.5 | 278.6 | 14.8 |
<!-- end of tables -->

## Limits not met

From signoff/pending, with their best figures (clean-clone sign-off run of e7b0711 unless named):

- Search time at the slow process and 1.08 V: the search does not finish within 1.6 ns, and
  searches fail, at 85 C as well as at -20 C. At ss_cold the first segment takes 849 ps from EN0 to
  B2's enable (word bench, from the SLE pin, extracted segments; budget 520), so B2 decides after
  the SLE fall and WORD_OUT does not fall within 1.6 ns (function and the dr5 capture margin); at
  85 C the first segment takes 822 ps and 10 of the 16 searches are wrong (word bench, `signoff sim
  signoff/decml.toml word --corner ss_cold --at temp=85`, nominal, on 24e8e11). At tt, ff_hot,
  sf_hot and fs_cold the search takes 0.83-1.52 ns, and at the typical process 0.93-1.49 ns over the
  supply and temperature range (tables above).
- ref_centre: 3 of 25 samples over 30 mV (42.0 and 34.1 mV at ss_cold, 30.3 at sf_hot); nominal
  14.8-27.1 mV at the five corners and 13.2-20.3 mV at the typical process over the range (tables
  above, runs of 63c9598). The levels after a long idle sit up to 40 mV from back to back, and the
  replica's rows up to 34 mV from the segment's levels.
- VREF's time constant 6.5-9.1 ns extracted, against the plan's 4 ns: a one-code step does not
  settle to 1 mV of its final value within a trim step.
- The cell is 27.5 um2 drawn against the plan's 16 um2.
- CI's CPU: 267.7 CPU-minutes for the whole clean-clone `.ci/run` (plan 160, 200 at most).
