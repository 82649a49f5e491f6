* decml pre-select (plan: "Organisation"): 16 psel_cell on key bits 79..64, an AND tree into
* !PS_MATCH and PS_MATCH, and the EVAL gating off the bank's active-low EVALB line: EN0 = EVAL &
* PS_MATCH starts segments A1 and B1; PS_MISS = EVAL & !PS_MATCH marks the word. The pre-select's
* search lines come from psl_driver latches that are transparent while SLE is low, on a branch of
* the SLE tree of their own (KCKP), so the tree resolves in precharge. DR4 is a key set-up
* requirement (the datasheet's, to the SLE pin's rise): both of the tree's outputs, !PS_MATCH into
* the EN0 gate and PS_MATCH into the PS_MISS gate, settle before EVALB falls.
* EVALB load per word: 13 um of gate here (EN0 gate 8 + 3 um, PS_MISS gate 1.6 + 0.4 um) and the
* word's EVAL inverter for its NOR5 (0.6 + 1.2 um, blocks/word.sp).
* Ports grouped by kind, local bit 0..15 = key bit 64..79. Junction areas: computed by the kit's wrapper (left at 0).
.include cells/psel_cell.sp
.include blocks/gates.sp

.subckt preselect WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BL2B_0 BL2B_1 BL2B_2 BL2B_3 BL2B_4 BL2B_5 BL2B_6 BL2B_7 BL2B_8 BL2B_9 BL2B_10 BL2B_11 BL2B_12 BL2B_13 BL2B_14 BL2B_15
+ SL_0 SL_1 SL_2 SL_3 SL_4 SL_5 SL_6 SL_7 SL_8 SL_9 SL_10 SL_11 SL_12 SL_13 SL_14 SL_15
+ SLB_0 SLB_1 SLB_2 SLB_3 SLB_4 SLB_5 SLB_6 SLB_7 SLB_8 SLB_9 SLB_10 SLB_11 SLB_12 SLB_13 SLB_14 SLB_15
+ EVALB EN0 PS_MISS VDD VSS
XB0 WL BL1_0 BL1B_0 BL2_0 BL2B_0 SL_0 SLB_0 mb0 VDD VSS psel_cell
XB1 WL BL1_1 BL1B_1 BL2_1 BL2B_1 SL_1 SLB_1 mb1 VDD VSS psel_cell
XB2 WL BL1_2 BL1B_2 BL2_2 BL2B_2 SL_2 SLB_2 mb2 VDD VSS psel_cell
XB3 WL BL1_3 BL1B_3 BL2_3 BL2B_3 SL_3 SLB_3 mb3 VDD VSS psel_cell
XB4 WL BL1_4 BL1B_4 BL2_4 BL2B_4 SL_4 SLB_4 mb4 VDD VSS psel_cell
XB5 WL BL1_5 BL1B_5 BL2_5 BL2B_5 SL_5 SLB_5 mb5 VDD VSS psel_cell
XB6 WL BL1_6 BL1B_6 BL2_6 BL2B_6 SL_6 SLB_6 mb6 VDD VSS psel_cell
XB7 WL BL1_7 BL1B_7 BL2_7 BL2B_7 SL_7 SLB_7 mb7 VDD VSS psel_cell
XB8 WL BL1_8 BL1B_8 BL2_8 BL2B_8 SL_8 SLB_8 mb8 VDD VSS psel_cell
XB9 WL BL1_9 BL1B_9 BL2_9 BL2B_9 SL_9 SLB_9 mb9 VDD VSS psel_cell
XB10 WL BL1_10 BL1B_10 BL2_10 BL2B_10 SL_10 SLB_10 mb10 VDD VSS psel_cell
XB11 WL BL1_11 BL1B_11 BL2_11 BL2B_11 SL_11 SLB_11 mb11 VDD VSS psel_cell
XB12 WL BL1_12 BL1B_12 BL2_12 BL2B_12 SL_12 SLB_12 mb12 VDD VSS psel_cell
XB13 WL BL1_13 BL1B_13 BL2_13 BL2B_13 SL_13 SLB_13 mb13 VDD VSS psel_cell
XB14 WL BL1_14 BL1B_14 BL2_14 BL2B_14 SL_14 SLB_14 mb14 VDD VSS psel_cell
XB15 WL BL1_15 BL1B_15 BL2_15 BL2B_15 SL_15 SLB_15 mb15 VDD VSS psel_cell
* AND tree: !PS_MATCH in three light stages (nand4, inv, nand4), which the EN0 gate's 16 um PMOS
* loads; PS_MATCH, for the PS_MISS gate only, from a small nor4 on the group misses in parallel, so
* that it does not wait for !PS_MATCH (an inverter after it came 86 ps later at ss_cold). A
* nand4 -> nor4 tree for both outputs was slower on !PS_MATCH (failures.md). The slowest match rise
* is a bit on a nand4's bottom input D (all internal nodes to discharge): bit 3 -> nb0 -> ab0 on
* XNM's bottom input, as the unit bench (benches/unit/preselect_tb.sp) times it.
XN0 mb0 mb1 mb2 mb3 nb0 VDD VSS nand4 wn=1.6u wp=1.2u    ; level 1 (group miss): 4-stack NMOS 1.6 um, PMOS 1.2 um for the miss rise: wider ones load MB,
*                                                        whose AOI pull-up is a 2-stack of 1 um, and were slower (failures.md)
XN1 mb4 mb5 mb6 mb7 nb1 VDD VSS nand4 wn=1.6u wp=1.2u    ; as XN0
XN2 mb8 mb9 mb10 mb11 nb2 VDD VSS nand4 wn=1.6u wp=1.2u  ; as XN0
XN3 mb12 mb13 mb14 mb15 nb3 VDD VSS nand4 wn=1.6u wp=1.2u ; as XN0
XA0 nb0 ab0 VDD VSS inv wn=1.0u wp=2.0u                  ; group match; fan-out ~2.5 into XNM
XA1 nb1 ab1 VDD VSS inv wn=1.0u wp=2.0u                  ; as XA0
XA2 nb2 ab2 VDD VSS inv wn=1.0u wp=2.0u                  ; as XA0
XA3 nb3 ab3 VDD VSS inv wn=1.0u wp=2.0u                  ; as XA0
XNM ab3 ab2 ab1 ab0 psmb VDD VSS nand4 wn=5.0u wp=4.0u   ; !PS_MATCH: the EN0 gate's static input (16 um PMOS) and XPS,
*                                                          ~40 fF: 2.4 um took 165 ps at ss_cold
XPS nb3 nb2 nb1 nb0 ps_match VDD VSS nor4 wn=0.4u wp=3.0u   ; PS_MATCH for the PS_MISS gate, straight from the group
*                                                          misses in parallel with XA/XNM: as an inverter after psmb it came
*                                                          86 ps after psmb at ss_cold; a 3 um 4-stack into ~8 fF
XCWT ps_match VSS cparasitic c=3f ; wire load (est.) tree output across 16 cells
XCWN psmb VSS cparasitic c=2f ; wire load (est.) !PS_MATCH to the EN0 gate
XEN EVALB psmb EN0 VDD VSS en_gate                  ; EN0 = EVAL & PS_MATCH in one stage off the bank's EVALB line
XCWE EN0 VSS cparasitic c=10f                      ; wire load (est.) EN0 to segments A1 and B1
XPM ps_match EVALB PS_MISS VDD VSS nor2 wn=0.4u wp=1.6u ; PS_MISS = EVAL & !PS_MATCH: one NOR5 input (~8 fF); small on EVALB
.ends preselect
