* decml segment: 16 tcam16t cells, ml_share, sense_latch and the reference hold cap.
* Local bits 0..5 sit on ML_a (mla) with their compare stacks footed on DML; bits 6..15 sit on
* ML_b (MLB) with their stacks ending on VSS (cell DML port tied to VSS), so no stack bridges
* ML_a and ML_b (DR2). The latch compares ML_b (INP) with VREFH, the per-latch copy of VREF held
* on a cmim sized so that the latch's kick, taken while it is still undecided, moves VREFH as
* much as ML_b (ML_b's side is C(ML_b) plus part of C(ML_a) through MN1, which is nearly off at
* V0), so the kickback is common mode (DR3): residue within 5 mV at every corner on the schematic;
* up to 9.4 mV on the extracted segment (segment unit bench, fs_cold).
* Ports are grouped by kind, local bit index 0..15 in each group. MLB, SAE and VREFH are ports so
* that the benches reach them and the replica's rows, which are segments, join their held
* references. SAEL is the latch's clock: the word ties it to SAE, a replica row to VSS (its latch
* held in reset, the input load without the kick, R3). FRZ is tied to VSS by the word, to VDD by
* the replica's rows. The cells carry their own ML wire load (1 fF a pitch); the rest here are
* estimates.
* Junction areas: the cells' and blocks' sg13_lv devices leave as/ad/ps/pd at 0, so the kit's
* wrapper computes them from w and ng (0.34 um diffusion end).
.include cells/tcam16t.sp
.include blocks/ml_share.sp
.include blocks/sense_latch.sp

.subckt segment WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BL2B_0 BL2B_1 BL2B_2 BL2B_3 BL2B_4 BL2B_5 BL2B_6 BL2B_7 BL2B_8 BL2B_9 BL2B_10 BL2B_11 BL2B_12 BL2B_13 BL2B_14 BL2B_15
+ SL_0 SL_1 SL_2 SL_3 SL_4 SL_5 SL_6 SL_7 SL_8 SL_9 SL_10 SL_11 SL_12 SL_13 SL_14 SL_15
+ SLB_0 SLB_1 SLB_2 SLB_3 SLB_4 SLB_5 SLB_6 SLB_7 SLB_8 SLB_9 SLB_10 SLB_11 SLB_12 SLB_13 SLB_14 SLB_15
+ EN_IN VREF VREFH FRZ MLB SAE SAEL MATCH MISS VDDML VDD VSS
* ML_a cells: least significant 6 bits, footed on DML
X0 WL BL1_0 BL1B_0 BL2_0 BL2B_0 SL_0 SLB_0 mla dml VDD VSS tcam16t
X1 WL BL1_1 BL1B_1 BL2_1 BL2B_1 SL_1 SLB_1 mla dml VDD VSS tcam16t
X2 WL BL1_2 BL1B_2 BL2_2 BL2B_2 SL_2 SLB_2 mla dml VDD VSS tcam16t
X3 WL BL1_3 BL1B_3 BL2_3 BL2B_3 SL_3 SLB_3 mla dml VDD VSS tcam16t
X4 WL BL1_4 BL1B_4 BL2_4 BL2B_4 SL_4 SLB_4 mla dml VDD VSS tcam16t
X5 WL BL1_5 BL1B_5 BL2_5 BL2B_5 SL_5 SLB_5 mla dml VDD VSS tcam16t
* ML_b cells: 10 bits, stacks to VSS
X6 WL BL1_6 BL1B_6 BL2_6 BL2B_6 SL_6 SLB_6 MLB VSS VDD VSS tcam16t
X7 WL BL1_7 BL1B_7 BL2_7 BL2B_7 SL_7 SLB_7 MLB VSS VDD VSS tcam16t
X8 WL BL1_8 BL1B_8 BL2_8 BL2B_8 SL_8 SLB_8 MLB VSS VDD VSS tcam16t
X9 WL BL1_9 BL1B_9 BL2_9 BL2B_9 SL_9 SLB_9 MLB VSS VDD VSS tcam16t
X10 WL BL1_10 BL1B_10 BL2_10 BL2B_10 SL_10 SLB_10 MLB VSS VDD VSS tcam16t
X11 WL BL1_11 BL1B_11 BL2_11 BL2B_11 SL_11 SLB_11 MLB VSS VDD VSS tcam16t
X12 WL BL1_12 BL1B_12 BL2_12 BL2B_12 SL_12 SLB_12 MLB VSS VDD VSS tcam16t
X13 WL BL1_13 BL1B_13 BL2_13 BL2B_13 SL_13 SLB_13 MLB VSS VDD VSS tcam16t
X14 WL BL1_14 BL1B_14 BL2_14 BL2B_14 SL_14 SLB_14 MLB VSS VDD VSS tcam16t
X15 WL BL1_15 BL1B_15 BL2_15 BL2B_15 SL_15 SLB_15 MLB VSS VDD VSS tcam16t
* share network, t_sense and reference hold switch
XSH EN_IN mla MLB dml SAE VREF VREFH FRZ VDDML VDD VSS ml_share
* sense latch: ML_b against the held reference
XSA MLB VREFH SAEL MATCH MISS VDD VSS sense_latch
XCH VREFH VSS cap_cmim w=6.3u l=6.3u                       ; hold cap ~59 fF: the latch's kick at balance lands alike on ML_b and here (DR3: residue -3.5 to +4.4 mV over the corners on the drawn wire loads; 52 fF left +10 mV at ff_hot)
* wire loads (est.) from the drawn segment (extracted wiring, coupling counted to ground); the
* cells carry 1 fF a pitch on ML_a and ML_b, so ML_a and ML_b get the rest here
XCWD dml VSS cparasitic c=17.4f ; wire load (est.) DML, from the drawn segment
XCWS mla VSS cparasitic c=4.6f ; wire load (est.) ML_a, from the drawn segment (10.6 fF less the cells' 6)
XCWB MLB VSS cparasitic c=8.4f ; wire load (est.) ML_b, from the drawn segment (18.4 fF less the cells' 10)
XCWH VREFH VSS cparasitic c=5.25f ; wire load (est.) hold node, from the drawn segment
XCWE EN_IN VSS cparasitic c=13.7f ; wire load (est.) EN_IN, from the drawn segment
XCWA SAE VSS cparasitic c=7.5f ; wire load (est.) SAE, from the drawn segment
XCWM MATCH VSS cparasitic c=1.1f ; wire load (est.) MATCH, from the drawn segment
XCWX MISS VSS cparasitic c=1.1f ; wire load (est.) MISS, from the drawn segment
.ends segment
