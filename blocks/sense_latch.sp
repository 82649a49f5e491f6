* decml sense_latch: PMOS-input clocked latch for a low input common mode (0.05 to 0.45 V), as a
* double-tail latch. A PMOS input stage with its own tail charges two small nodes da/db from 0;
* an NMOS-regenerating output stage decides. Its pull-down paths are NMOS stacks gated by da/db
* (MNA/MNB) under the cross-coupled pair, so the output stage starts when the winner's node
* passes Vtn (~0.45 V), not VDD - |Vtp| as PMOS holders gated by da/db would need (first cut,
* 255 ps SAE to output for 50 mV at 0.30 V; this one ~205 ps there, 170-200 ps in the segment, tt).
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
XISB SAE saeb VDD VSS inv wn=1.5u wp=1.5u                  ; tail on ~18 ps after SAE rises; 1.5 um PMOS: saeb rises (reset, tail off) ~30 ps after SAE falls
* input stage
XMT1 tail saeb VDD VDD sg13_lv_pmos w=3u l=0.13u           ; input tail: 1.5x the pair width, stays in triode
XM1 da INN tail VDD sg13_lv_pmos w=2u l=0.2u               ; input pair 2 x 0.2 um: 3x the current of 1 x 0.3, larger area (offset)
XM2 db INP tail VDD sg13_lv_pmos w=2u l=0.2u               ; matched to XM1, one by one; gate ~3.5 fF (est.), DR8 allows 4 fF
XMR1 da saeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; reset da/db to 0 within ~60 ps of the SAE fall: the winner's MNA must let go so oa/ob can reset (0.15 um took ~300 ps)
XMR2 db saeb VSS VSS sg13_lv_nmos w=0.5u l=0.13u           ; as XMR1
* output stage: oa/ob reset high; fall through the da/db-gated NMOS under the cross-coupled pair
XMNA xa da VSS VSS sg13_lv_nmos w=1u l=0.13u               ; da-gated pull-down: gm for ~5 fF, ~1.3 fF on da
XMNB xb db VSS VSS sg13_lv_nmos w=1u l=0.13u
XMN3 oa ob xa VSS sg13_lv_nmos w=1.5u l=0.13u              ; cross-coupled NMOS: regeneration gm
XMN4 ob oa xb VSS sg13_lv_nmos w=1.5u l=0.13u
XMP3 oa ob VDD VDD sg13_lv_pmos w=0.3u l=0.13u             ; cross-coupled PMOS: holds the loser high; small, little fight
XMP4 ob oa VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP5 oa SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u            ; reset oa/ob high while SAE is low: the cascade resets stage by stage within 0.9 ns of precharge
XMP6 ob SAE VDD VDD sg13_lv_pmos w=0.6u l=0.13u            ; as XMP5
* output drivers: oa falls for MATCH, ob for MISS; each drives the next EN_IN (~8 fF) plus wire
XMOP1 MATCH oa VDD VDD sg13_lv_pmos w=1.5u l=0.13u          ; pull-up for ~16 fF in ~50 ps
XMON1 MATCH oa VSS VSS sg13_lv_nmos w=1u l=0.13u            ; pull-down 1 um against 1.5 um: trip ~0.45 VDD, so the loser's dip is no glitch
XMOP2 MISS ob VDD VDD sg13_lv_pmos w=1.5u l=0.13u           ; same on the MISS side: balanced output loads
XMON2 MISS ob VSS VSS sg13_lv_nmos w=1u l=0.13u            ; as XMON1
.ends sense_latch
