* decml sense_latch: PMOS-input clocked latch for a low input common mode (0.05 to 0.45 V), as a
* double-tail latch: a PMOS input stage with its own tail charges two small nodes da/db from 0,
* and an NMOS-regenerating output stage decides, so the weak PMOS pair (65 uA at 1 x 0.3 um)
* charges ~2 fF instead of the ~7 fF output nodes of a flipped StrongARM (first cut: 250 ps).
* SAE low: both tails off, da = db = 0, oa = ob = VDD, MATCH = MISS = 0.
* SAE high: the input device with the lower gate charges its node first; the output whose PMOS
* holder (gated by that node) lets go first falls and regenerates: MATCH rises if INP > INN, MISS
* if INP < INN.
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes them from w
* and ng (0.34 um diffusion end). Matched devices are instantiated one by one, never with m.
.include blocks/gates.sp

.subckt sense_latch INP INN SAE MATCH MISS VDD VSS
* local phase: saeb starts the input stage; the output stage's tail takes SAE itself, so its
* holders (on while da/db are low) and NMOS pull against each other from the start
XISB SAE saeb VDD VSS inv wn=1.2u wp=1.2u                  ; falling edge matters (tail on): NMOS-heavy, light SAE load
* input stage
XMT1 tail saeb VDD VDD sg13_lv_pmos w=1.5u l=0.13u         ; input tail: 1.5x the pair width, stays in triode
XM1 da INN tail VDD sg13_lv_pmos w=1u l=0.3u               ; input pair: 1 x 0.3 um, offset and input cap (DR8)
XM2 db INP tail VDD sg13_lv_pmos w=1u l=0.3u               ; matched to XM1, one by one
XMR1 da saeb VSS VSS sg13_lv_nmos w=0.15u l=0.13u          ; reset da/db to 0: minimum, little kick from saeb onto da
XMR2 db saeb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* output stage: outputs held high by PMOS gated by da/db, regenerate through NMOS
XMH1 oa da VDD VDD sg13_lv_pmos w=0.3u l=0.13u             ; holder: lets oa go as da rises; 0.3 um keeps da light
XMH2 ob db VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMP3 oa ob VDD VDD sg13_lv_pmos w=0.3u l=0.13u             ; cross-coupled PMOS: restores the winner high
XMP4 ob oa VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMN3 oa ob t2 VSS sg13_lv_nmos w=1u l=0.13u                ; cross-coupled NMOS: regeneration gm for ~6 fF nodes
XMN4 ob oa t2 VSS sg13_lv_nmos w=1u l=0.13u
XMT2 t2 SAE VSS VSS sg13_lv_nmos w=2u l=0.13u              ; output tail: 2x one side
XMP5 oa SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u            ; reset oa/ob high while SAE is low
XMP6 ob SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* output drivers: oa falls for MATCH, ob for MISS. One inverter each, its trip point lowered
* (NMOS 1 um against PMOS 1.5 um, ~0.45 VDD) so the common-mode droop of both outputs before the
* decision does not pass on as an enable glitch; it drives the next EN_IN (~8 fF) plus wire
XMOP1 MATCH oa VDD VDD sg13_lv_pmos w=1.5u l=0.13u          ; pull-up for ~16 fF in ~50 ps
XMON1 MATCH oa VSS VSS sg13_lv_nmos w=1u l=0.13u            ; pull-down: resets MATCH as oa returns high
XMOP2 MISS ob VDD VDD sg13_lv_pmos w=1.5u l=0.13u           ; same on the MISS side: balanced output loads
XMON2 MISS ob VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends sense_latch
