* decml ml_share: segment precharge, charge share and sense timing.
* EN low: MP1 holds ML_a (MLA) at VDDML, MN2 holds ML_b (MLB) at 0, footer MN3 and share MN1
* off, VREFH joined to VREF. EN high: MP1 lets go, footer MN3 grounds the footed DML of the ML_a
* cells and the hold switch opens, straight from EN_IN; one fast stage pair later (~0.1 ns at tt,
* ~0.2 ns at ss_cold on the drawn wire loads, most of it EN_IN's own edge) MN1 shares ML_a onto
* ML_b (with FRZ high, the replica's rows, MN1 turns off again just before SAE: their levels
* freeze at the sense instant). The early share gives the ML_b miss stack its Vds sooner:
* the ML_b miss, not the ML_a miss, sets t_sense (it must sit below the trimmed midpoint of match
* and ML_a miss by the separation rule, R10). SAE rises after two stages that fall through 2-NMOS
* stacks sized like the cells' compare stacks (DR9), so t_sense follows the one-bit-miss
* discharge over process (on the drawn wire loads ~540 ps at ss_cold, ~420 ps at sf_hot, the corner that
* binds the rule); a tapered three-stage buffer turns the slow stack ramp into a sharp SAE for the
* latch's 7 um clock input.
* (A first cut delayed the share until ML_a had discharged alone; that helps an ML_a miss but
* leaves an ML_b miss only the time after the share, so it was dropped. Driving MN1's gate from
* EN_IN through a pass gate opened it 55 ps sooner at ss_cold but on EN's slow top half, and the
* separation came later; a 2x share gate loaded EN_IN and gained nothing.)
* The hold switch closes again only when both EN and SAE are low, after the latch has reset.
* EN_IN load: ~10.5 um of gate (MN3, MP1, first timing stage, three small gates).
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes them from w
* and ng (0.34 um diffusion end).
.include blocks/gates.sp

* timing stage: output falls through a 2-NMOS stack like a cell's compare stack (0.7 um against 0.6), rises
* through a PMOS sized to reset the stage within the precharge.
.subckt ml_share_stk A Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.238p pd=2.08u as=0.063p ps=1.58u   ; as the cell's SL device, 0.7 um against its 0.6: t_sense to the rule at ff_hot; mid-node as the cell's
XMN2 n1 A VSS VSS sg13_lv_nmos w=0.7u l=0.13u ad=0.063p pd=1.58u as=0.238p ps=2.08u  ; as the cell's data device (foot), 0.7 um as XMN1
XMP Y A VDD VDD sg13_lv_pmos w=0.4u l=0.13u                ; reset pull-up; small input load
.ends ml_share_stk

.subckt ml_share EN MLA MLB DML SAE VREF VREFH FRZ VDDML VDD VSS
* match-line devices
XMP1 MLA EN VDDML VDD sg13_lv_pmos w=0.8u l=0.13u          ; precharge: ML_a back to 0.95 VDD within 300 ps
XMN3 DML EN VSS VSS sg13_lv_nmos w=2u l=0.13u              ; footer >= 2 um: one-bit-miss stack stays cell-limited (DR9)
XMN1 MLA gsh MLB VSS sg13_lv_nmos w=2u l=0.13u             ; share: 2 um, settles ~60 ps near V0 where Vgs-Vt is small (DR10)
XMN2 MLB grst VSS VSS sg13_lv_nmos w=0.8u l=0.13u          ; ML_b reset; its junction puts V0 under 0.36 VDD at ff_hot (0.3 um: 0.369)
XNR EN gsh grst VDD VSS nor2 wn=0.3u wp=1.2u               ; ML_b reset only once MN1 is off (no VDDML-MN1-MN2 path)
XIEB EN enb VDD VSS inv wn=2.4u wp=1.2u                    ; EN phase for the share gate: NMOS-heavy, falls early in EN's rise; 2.4 um: the share starts ~20 ps sooner at ss_cold (+20 mV at SAE)
* share gate = EN & !(FRZ & sa1): the word (FRZ low) shares for the whole evaluation; the replica
* (FRZ high) turns MN1 off as sa1 rises, two gates before SAE, so its rows freeze at the sense instant
XNSP1 gsh enb nsp VDD sg13_lv_pmos w=4u l=0.13u           ; pull-up, EN phase: 4 um, MN1's gate at VDD/2 one stage pair after EN (see above)
XNSP2 nsp FRZ VDD VDD sg13_lv_pmos w=4u l=0.13u            ; FRZ low (word): always on
XNSP3 nsp sa1 VDD VDD sg13_lv_pmos w=4u l=0.13u            ; FRZ high (replica): on until sa1 rises
XNSN1 gsh enb VSS VSS sg13_lv_nmos w=1.2u l=0.13u          ; share off with EN; 0.6 um: gsh's 8 fF of wire, ML_b reset to 0 before the next EN (ss_cold)
XNSN2 gsh FRZ nsf VSS sg13_lv_nmos w=1.2u l=0.13u          ; replica freeze: MN1 off about as SAE rises
XNSN3 nsf sa1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u          ; as XNSN2
* t_sense: two stack-limited falls with fast rises between, then a tapered buffer
XS1 EN s1 VDD VSS ml_share_stk                             ; stack fall 1 (s1's drawn wire, 2 fF, is its only added load)
XI2 s1 s2 VDD VSS inv wn=0.3u wp=1.2u                      ; 2x PMOS: fast rise into the second stack stage
XS3 s2 s3 VDD VSS ml_share_stk                             ; stack fall 2
XISA1 s3 sa1 VDD VSS inv wn=0.6u wp=2.4u                   ; 2.4 um PMOS: sa1 drives the freeze gates, XISA2 and 5 fF of wire
XISA2 sa1 EN sa2 VDD VSS nand2 wn=2.4u wp=1.2u             ; sa2 = !(sa1 & EN): falling edge (SAE rise) through a 2.4 um stack,
*                                                            as fast as the inverter it replaces; EN low forces SAE low two gates
*                                                            after EN falls, so the latch resets at once and the cascade's
*                                                            precharge fits its 0.9 ns (the chain's own reset took ~380 ps)
XISA sa2 SAE VDD VSS inv wn=2u wp=6u                       ; SAE into the latch's clock inverter (7 um), reset PMOS, hold NOR (~12 fF)
XNH EN SAE ghold VDD VSS nor2 wn=0.15u wp=0.6u             ; hold gate: drives one 0.3 um switch, small load on EN
XMS VREF ghold VREFH VSS sg13_lv_nmos w=0.3u l=0.13u       ; NMOS passes 0.2-0.45 V; small: injection 1-5 mV, alike in the replica's rows, trimmed out
* wire loads (est.) from the drawn segment
XCW1 s1 VSS cparasitic c=2.0f ; wire load (est.) from the drawn segment
XCW2 s2 VSS cparasitic c=1.55f ; wire load (est.) from the drawn segment
XCW3 s3 VSS cparasitic c=1.4f ; wire load (est.) from the drawn segment
XCW4 sa1 VSS cparasitic c=5.1f ; wire load (est.) from the drawn segment
XCW5 sa2 VSS cparasitic c=1.7f ; wire load (est.) from the drawn segment
XCW6 gsh VSS cparasitic c=8.2f ; wire load (est.) from the drawn segment
XCW7 enb VSS cparasitic c=3.3f ; wire load (est.) from the drawn segment
.ends ml_share
