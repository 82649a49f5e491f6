* decml sense_latch: PMOS-input clocked latch for a low input common mode (0.05 to 0.45 V), as a
* double-tail latch. A PMOS input stage with its own tail charges two small nodes da/db from 0;
* an NMOS-regenerating output stage decides. Its pull-down paths are NMOS stacks gated by da/db
* (MNA/MNB) under the cross-coupled pair, so the output stage starts when the winner's node
* passes Vtn (~0.5 V), not VDD - |Vtp| as PMOS holders gated by da/db would need.
* At ss_cold (latch_tb: ML_b-like and VREFH-like inputs, the word's loads, the drawn da/db wire)
* it resolves 20 mV in 371-389 ps and 100 mV in 357-377 ps (30 samples), offset sigma 4.5 mV
* (8.4 mV at tt: budget 6), input 3.8 fF with SAE low.
* SAE to output is about 2.2 FO4 there (an FO4 inverter stage takes ~175 ps at ss_cold, ~100 ps at tt).
* SAE low: input tail off, da = db = 0 (MNA/MNB off), oa = ob = VDD, MATCH = MISS = 0.
* SAE high: the input device with the lower gate charges its node first; its MNA/MNB pulls its
* output down and the cross-coupled pair latches: MATCH rises if INP > INN, MISS if INP < INN.
* Once latched the loser's output is held high by its cross PMOS, whatever da/db do later (both
* end near VDD, with no static current: their input devices then have no drain-source voltage).
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes them from w
* and ng (0.34 um diffusion end). Matched devices are instantiated one by one, never with m.
.include blocks/gates.sp

.subckt sense_latch INP INN SAE MATCH MISS VDD VSS
* local phase: saeb starts the input stage (falling edge matters)
XISB SAE saeb VDD VSS inv wn=4u wp=3u                      ; drives the 8 um tail: saeb falls ~40 ps after SAE (ss_cold); 3 um PMOS: reset within the precharge
* input stage
XMT1 tail saeb VDD VDD sg13_lv_pmos w=8u l=0.13u           ; input tail: 2x the pair width, stays in triode (tail ~VDD - 40 mV)
XM1 da INN tail VDD sg13_lv_pmos w=4u l=0.13u              ; input pair 4 x 0.13 um: 2x the current of 2 x 0.2 at ss_cold; gate ~3.8 fF with the latch reset (DR8: 4 fF)
XM2 db INP tail VDD sg13_lv_pmos w=4u l=0.13u              ; matched to XM1, one by one
XMR1 da saeb VSS VSS sg13_lv_nmos w=0.8u l=0.13u           ; reset da/db to 0 soon after the SAE fall: the winner's MNA must let go so oa/ob can reset (0.5 um: MISS still at 0.1 VDD at the next EN, ss_cold)
XMR2 db saeb VSS VSS sg13_lv_nmos w=0.8u l=0.13u           ; as XMR1
* output stage: oa/ob reset high; fall through the da/db-gated NMOS under the cross-coupled pair
XMNA xa da VSS VSS sg13_lv_nmos w=3u l=0.13u               ; da-gated pull-down: 3 um, its mismatch /3 the 1 um one's input-referred (sigma 6.8 -> 4.9 mV)
XMNB xb db VSS VSS sg13_lv_nmos w=3u l=0.13u               ; as XMNA
XMN3 oa ob xa VSS sg13_lv_nmos w=3u l=0.13u                ; cross-coupled NMOS: regeneration gm, matched like XMNA
XMN4 ob oa xb VSS sg13_lv_nmos w=3u l=0.13u                ; as XMN3
XMP3 oa ob VDD VDD sg13_lv_pmos w=0.3u l=0.13u             ; cross-coupled PMOS: holds the loser high; small, little fight
XMP4 ob oa VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP5 oa SAE VDD VDD sg13_lv_pmos w=1u l=0.13u              ; reset oa/ob high while SAE is low: the cascade resets within 0.9 ns of precharge (ss_cold)
XMP6 ob SAE VDD VDD sg13_lv_pmos w=1u l=0.13u              ; as XMP5
* output drivers: oa falls for MATCH, ob for MISS; each drives the next EN_IN (~8 fF) plus wire
XMOP1 MATCH oa VDD VDD sg13_lv_pmos w=4u l=0.13u           ; pull-up: word's enable nand2 and wire (~12 fF), NOR5 input and wire (~16 fF)
XMON1 MATCH oa VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; pull-down 1.5 um against 4 um: trip ~0.5 VDD, below the loser's dip (~0.7 VDD)
XMOP2 MISS ob VDD VDD sg13_lv_pmos w=4u l=0.13u            ; same on the MISS side: balanced output loads
XMON2 MISS ob VSS VSS sg13_lv_nmos w=1.5u l=0.13u         ; as XMON1
* wire loads (est.) from the drawn segment
XCWA da VSS cparasitic c=3.4f ; wire load (est.) from the drawn segment
XCWB db VSS cparasitic c=2.9f ; wire load (est.) from the drawn segment
.ends sense_latch
