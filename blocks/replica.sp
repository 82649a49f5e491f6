* decml replica: the trim's two-row replica word, averaging switch and swapped comparator (DR1, DR8).
* Two rows on the critical segment's 16 columns (same key): row M holds the full-match pattern,
* row X the same with one ML_a bit flipped. Each row is a segment (the drawn one where the
* sign-off simulates it extracted), with FRZ high, so its share device turns off as its own sa1
* rises, two gates before its SAE (levels freeze at the word's sense instant, R3), and its latch
* held in reset (SAEL low), so ML_b has the word's load. Both rows hang on one copy of the
* word's EN0 gate and wire, as segments A1 and B1 do (R3).
* After both SAEs (AVG = SAE_M & SAE_X) a direct switch joins ML_b of M and X, and two small
* switches join both onto CP, the comparator's average node, preset to VREF until the rows' SAE, so
* the join gives V_avg + k (V_ref - V_avg), k ~ 0.1: the sign of V_avg - V_ref, all the comparator
* reads, is kept. The joins open two gates after EN_IN falls, before the rows reset. CN, the held
* reference, is both rows' VREFH joined: the segment's held reference twice over (same hold-switch
* charge per cap). CN reaches the comparator as the rows do: two switches matched to the joins onto
* CQ, a node preset like CP, so both comparator inputs are alike small nodes (same turn-on charge,
* same kick). CN steps down ~0.018 VDD as the rows' SAE rises, so the trim lands between the
* back-to-back and long-idle levels (R9). A swap pair (SWAP)
* exchanges the comparator's inputs, so its offset enters the two trim searches with opposite sign;
* CLK = AVG & AVG delayed two gates. DECIDE is high when the average is above the held VREF in both
* SWAP states; an SR latch holds it from the comparator's decision to the next one, so the trim
* logic reads it at leisure while the comparator resets with EN.
* The including deck supplies the segment (blocks/segment.sp, or the extracted one). The supply
* is VDDP: a node named VDD in the rows' long instance lines would be read as the parameter vdd.
* Wire loads are estimates.
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes them from w
* and ng (0.34 um diffusion end). Matched devices are instantiated one by one, never with m.
.include blocks/gates.sp
.include blocks/sense_latch.sp


.subckt replica WLM WLX
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BL2B_0 BL2B_1 BL2B_2 BL2B_3 BL2B_4 BL2B_5 BL2B_6 BL2B_7 BL2B_8 BL2B_9 BL2B_10 BL2B_11 BL2B_12 BL2B_13 BL2B_14 BL2B_15
+ SL_0 SL_1 SL_2 SL_3 SL_4 SL_5 SL_6 SL_7 SL_8 SL_9 SL_10 SL_11 SL_12 SL_13 SL_14 SL_15
+ SLB_0 SLB_1 SLB_2 SLB_3 SLB_4 SLB_5 SLB_6 SLB_7 SLB_8 SLB_9 SLB_10 SLB_11 SLB_12 SLB_13 SLB_14 SLB_15
+ EN_IN SWAP VREF DECIDE VDDML VDDP VSS

* EN for both rows: a nand2 and a driver from EN_IN into two segments' EN_IN and EN0's wire, so
* each row gets an edge of about the drive of a word's EN0 into A1 and B1 (R3). It is not a copy of
* the word's EN0 gate (blocks/preselect.sp XEN: one en_gate stage off the bank's EVALB line); the
* rows' tracking of the word's levels is measured by the trim bench (rep_match_err_mv, rep_miss_err_mv).
XENG EN_IN VDDP enrb VDDP VSS nand2 wn=1.2u wp=2.0u   ; EN_IN (EVAL) at the output end, the other input held high
XEND enrb enr VDDP VSS inv wn=2.4u wp=4.8u            ; drives two segments' EN_IN, as EN0 drives A1 and B1
XCWE enr VSS cparasitic c=10f ; wire load (est.) as EN0's to A1 and B1

* Row M: a segment, FRZ high, its latch's clock SAEL at VSS (ML_b and CN see the latch's input
* load, not its kick: a frozen ML_b lacks C(ML_a), so a firing latch kicked it ~25-80 mV more than
* CN); MATCH and MISS idle, unloaded
XRM WLM
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BL2B_0 BL2B_1 BL2B_2 BL2B_3 BL2B_4 BL2B_5 BL2B_6 BL2B_7 BL2B_8 BL2B_9 BL2B_10 BL2B_11 BL2B_12 BL2B_13 BL2B_14 BL2B_15
+ SL_0 SL_1 SL_2 SL_3 SL_4 SL_5 SL_6 SL_7 SL_8 SL_9 SL_10 SL_11 SL_12 SL_13 SL_14 SL_15
+ SLB_0 SLB_1 SLB_2 SLB_3 SLB_4 SLB_5 SLB_6 SLB_7 SLB_8 SLB_9 SLB_10 SLB_11 SLB_12 SLB_13 SLB_14 SLB_15
+ enr VREF cn VDDP mlb_m sae_m VSS mat_m mis_m VDDML VDDP VSS segment
XKM mlb_m sae_m mlb_m VSS sg13_lv_nmos w=1.3u l=0.13u   ; freeze: gives back the charge MN1's gate takes off ML_b as it falls (1.3 um, sized on schematic rows within 10 mV; the drawn rows sit up to 15 mV off, R3)

* Row X: as row M, one ML_a bit flipped
XRX WLX
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BL2B_0 BL2B_1 BL2B_2 BL2B_3 BL2B_4 BL2B_5 BL2B_6 BL2B_7 BL2B_8 BL2B_9 BL2B_10 BL2B_11 BL2B_12 BL2B_13 BL2B_14 BL2B_15
+ SL_0 SL_1 SL_2 SL_3 SL_4 SL_5 SL_6 SL_7 SL_8 SL_9 SL_10 SL_11 SL_12 SL_13 SL_14 SL_15
+ SLB_0 SLB_1 SLB_2 SLB_3 SLB_4 SLB_5 SLB_6 SLB_7 SLB_8 SLB_9 SLB_10 SLB_11 SLB_12 SLB_13 SLB_14 SLB_15
+ enr VREF cn VDDP mlb_x sae_x VSS mat_x mis_x VDDML VDDP VSS segment
XKX mlb_x sae_x mlb_x VSS sg13_lv_nmos w=1.3u l=0.13u   ; matched to XKM

* Averaging: after both rows froze, ML_b of M and X join each other and CP. CN is the held
* reference: both rows' VREFH, two copies of the segment's in parallel (the same hold-switch charge
* per cap). (Joined only through CP, the rows took ~0.5 ns at ss_cold to meet, and CP sat nearer
* the miss level, whose switch conducts more: the trim landed 10-20 mV low.)
XAND1 sae_m sae_x avg VDDP VSS and2               ; AVG only once both share devices are off: the comparator clock's start
* join gate JG = SAE_M & SAE_X & EN_IN: on with AVG, off two gates after EN_IN falls, before the rows'
* ML_b reset (three gates after it), so CP holds the average on its own while the comparator decides
XJG1 jgb sae_m jg1 VSS sg13_lv_nmos w=0.9u l=0.13u   ; nand3, 3-stack: 3x unit
XJG2 jg1 sae_x jg2 VSS sg13_lv_nmos w=0.9u l=0.13u
XJG3 jg2 EN_IN VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XJGP1 jgb sae_m VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XJGP2 jgb sae_x VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XJGP3 jgb EN_IN VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u
XJGI jgb jg VDDP VSS inv wn=0.6u wp=1.2u            ; JG into five join gates (~2 um)
XAVM mlb_m jg cp VSS sg13_lv_nmos w=0.3u l=0.13u   ; join: small, ~0.2 fF on ML_b; ~4 kOhm, tau ~0.1 ns
XAVX mlb_x jg cp VSS sg13_lv_nmos w=0.3u l=0.13u   ; matched to XAVM, one by one
XAJ mlb_m jg mlb_x VSS sg13_lv_nmos w=0.5u l=0.13u   ; direct join: M and X meet at their mean in ~70 ps at ss_cold, so CP reads it
XAQM cn jg cq VSS sg13_lv_nmos w=0.3u l=0.13u      ; CN joins CQ as the rows join CP: the same turn-on charge
XAQX cn jg cq VSS sg13_lv_nmos w=0.3u l=0.13u      ; and, at the comparator, a node as small as CP (matched to XAVM)
XCWP cp VSS cparasitic c=1f ; wire load (est.) CP, between the rows and the comparator
XCWQ cq VSS cparasitic c=1f ; wire load (est.) CQ, as CP

* Comparator clock: AVG and AVG delayed by two unit gates (~0.28 ns at ss_cold with the and2s);
* falls with AVG, after EN. (Two long-channel stages, ~0.2 ns at tt and ~0.38 ns at ss_cold, put
* the decision past the 2.5 ns cycle at ss_cold.)
XD1 avg d1 VDDP VSS inv                           ; delay stage 1
XD2 d1 d2 VDDP VSS inv                            ; delay stage 2
XAND2 avg d2 clk VDDP VSS and2                    ; CLK: average settled; drives the latch SAE

* Held reference CN (hold switches in the rows' ml_share) and the CP and CQ presets, closed while
* SAE and CLK are both low (after the comparator reset, until the next search's SAE).
XNH sae_m clk ghr VDDP VSS nor2                   ; preset gate: from the comparator's reset (and its kick) to the next SAE, through
*                                                  the next search's start: the ~0.5 ns of EVAL low between back-to-back searches is too short
* Trim target (R9): the segment's midpoint sits 24-31 mV higher after a long idle than back to
* back, where the replica decides, and the search leaves VREF 0-1 LSB below its threshold; CN
* steps down ~0.018 VDD (2.5 fF of MIM on ~137 fF, ~(idle shift + 1 LSB)/2) as the rows' SAE rises,
* after the hold switches opened, so the trim lands VREF between the two states.
XKCI sae_m saek VDDP VSS inv                      ; falls as SAE rises; rises in precharge, while the hold switches close
XKC saek cn cap_cmim w=1.24u l=1.24u             ; 2.5 fF, near the smallest MIM: Delta = 2.5 fF x VDD / C(CN)
XMPP VREF ghr cp VSS sg13_lv_nmos w=0.6u l=0.13u    ; CP preset to VREF: the join keeps the sign of V_avg - V_ref; 0.6 um: back
*                                                      from the comparator reset's kick within the ~0.4 ns between back-to-back searches
XMPQ VREF ghr cq VSS sg13_lv_nmos w=0.6u l=0.13u    ; CQ preset alike (matched to XMPP)

* Swap pair: SWAP low: INP = CP, INN = CQ; SWAP high: exchanged. Static during a search.
XISB SWAP swb VDDP VSS inv                        ; SWAP complement, unit: 2 gates
XIST swb sw VDDP VSS inv                          ; SWAP true, unit: 2 gates
XSW1 cp swb inp VSS sg13_lv_nmos w=1u l=0.13u    ; ~1.3 kOhm: latch input follows CP within ~5 ps
XSW2 cq swb inn VSS sg13_lv_nmos w=1u l=0.13u    ; matched to XSW1
XSW3 cp sw inn VSS sg13_lv_nmos w=1u l=0.13u    ; matched to XSW1
XSW4 cq sw inp VSS sg13_lv_nmos w=1u l=0.13u    ; matched to XSW1

* Comparator: a copy of the word latch.
XSC inp inn clk cmat cmis VDDP VSS sense_latch    ; MATCH if INP > INN

* up = SWAP ? MISS : MATCH (average above the held VREF), dn the other; both low while reset.
XND1 swb cmat dn1 VDDP VSS nand2                  ; SWAP low: MATCH
XND2 sw cmis dn2 VDDP VSS nand2                   ; SWAP high: MISS
XND3 dn1 dn2 up VDDP VSS nand2                    ; OR of the two
XNE1 sw cmat de1 VDDP VSS nand2                   ; SWAP high: MATCH
XNE2 swb cmis de2 VDDP VSS nand2                  ; SWAP low: MISS
XNE3 de1 de2 dn VDDP VSS nand2                    ; OR of the two
* DECIDE hold: NOR SR latch, set by up, cleared by dn, holds while the comparator resets.
XSR1 dn qb q VDDP VSS nor2                        ; q = DECIDE
XSR2 up q qb VDDP VSS nor2
XDO qb DECIDE VDDP VSS inv wn=0.6u wp=1.2u        ; output: DECIDE's wire to the trim logic
.ends replica
