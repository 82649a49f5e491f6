* decml ml_share: segment precharge, charge share and sense timing.
* EN low: MP1 holds ML_a (MLA) at VDDML, MN2 holds ML_b (MLB) at 0, footer MN3 and share MN1
* off, VREFH joined to VREF. EN high: MP1 lets go, footer MN3 grounds the footed DML of the ML_a
* cells and the hold switch opens, straight from EN_IN; one fast stage pair later (~90 ps at tt,
* ~150 ps at ss_cold, extracted, most of it EN_IN's own edge) MN1 shares ML_a onto ML_b (with FRZ
* high, the replica's rows, MN1 turns off again just before SAE: their levels freeze at the sense
* instant). When EN falls the share gate falls first and only then does grst reset ML_b, so MP1's
* recharge of ML_a never spills into ML_b and ML_b is back at 0 by the next search (with the first
* cut's 0.6 um gates ML_b kept ~0.2 V after a match at ss_cold, and the match level followed the
* last search by 48 mV). The early share gives the ML_b miss stack its Vds sooner: the ML_b miss,
* not the ML_a miss, sets t_sense (it must sit below the trimmed midpoint of match and ML_a miss by
* the separation rule, R10). SAE rises after two stages that fall through 2-NMOS stacks like the
* cells' compare stacks (DR9), so t_sense follows the one-bit-miss discharge over process:
* 386 / 296 / 236 / 163 ps at ss_cold / sf_hot / tt / ff_hot (segment unit bench, extracted), ff_hot
* and sf_hot binding the rule; the PMOS rises between are made fast so that the stacks carry it
* (a PMOS-limited rise slows ~2.3-2.6x from ff_hot to ss_cold, a stack fall ~2.1x, the discharge
* after the share ~1.8x); a tapered three-stage buffer turns the stack ramp into a sharp SAE for
* the latch's 7 um clock input.
* (A first cut delayed the share until ML_a had discharged alone; that helps an ML_a miss but
* leaves an ML_b miss only the time after the share, so it was dropped. Driving MN1's gate from
* EN_IN through a pass gate opened it 55 ps sooner at ss_cold but on EN's slow top half, and the
* separation came later; a 2x share gate loaded EN_IN and gained nothing.)
* The hold switch closes again only when both EN and SAE are low, after the latch has reset.
* EN_IN load: ~14 um of gate (MN3, MP1, XIEB, the first timing stage, the SAE nand, two NOR inputs).
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes them from w
* and ng (0.34 um diffusion end).
.include blocks/gates.sp

* timing stage: output falls through a 2-NMOS stack like a cell's compare stack (2.1 um against 1.2), rises
* through a PMOS sized to reset the stage within the precharge.
.subckt ml_share_stk A Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.714p pd=4.88u as=0.189p ps=4.38u   ; as the cell's SL device, 2.1 um against its 1.2: t_sense to the rule at ff_hot; mid-node as the cell's
XMN2 n1 A VSS VSS sg13_lv_nmos w=2.1u l=0.13u ad=0.189p pd=4.38u as=0.714p ps=4.88u  ; as the cell's data device (foot), 2.1 um as XMN1
XMP Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u                ; reset pull-up: the chain back within the precharge
.ends ml_share_stk

.subckt ml_share EN MLA MLB DML SAE VREF VREFH FRZ VDDML VDD VSS
* match-line devices
XMP1 MLA EN VDDML VDD sg13_lv_pmos w=0.8u l=0.13u          ; precharge: ML_a back to 0.95 VDD within 300 ps
XMN3 DML EN VSS VSS sg13_lv_nmos w=2u l=0.13u              ; footer >= 2 um: one-bit-miss stack stays cell-limited (DR9)
XMN1 MLA gsh MLB VSS sg13_lv_nmos w=3u l=0.13u             ; share: 3 um: with the 1.2 um compare stacks 2 um left ML_b still rising 0.55 mV/ps at SAE (ss_cold); 4 um put V0 at 0.361 VDD at ff_hot
XMN2 MLB grst VSS VSS sg13_lv_nmos w=0.8u l=0.13u          ; ML_b reset: grst rises ~0.45 ns after EN falls at ss_cold (gsh must fall first); 0.5 um left 54 mV on ML_b at the next EN after a match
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
XI2 s1 s2 VDD VSS inv wn=1u wp=1.2u                        ; 1.2 um PMOS: a fast rise into the second stack stage, so the stacks carry t_sense (2.4 um: 0.1399 VDD at ff_hot, 1.6 um: 0.1403 at sf_hot); 1 um NMOS: the chain resets soon after EN falls
XS3 s2 s3 VDD VSS ml_share_stk                             ; stack fall 2
XISA1 s3 sa1 VDD VSS inv wn=0.6u wp=2.4u                   ; 2.4 um PMOS: sa1 drives the freeze gates, XISA2 and 5 fF of wire
XISA2 sa1 EN sa2 VDD VSS nand2 wn=1.8u wp=1.2u             ; sa2 = !(sa1 & EN): falling edge (SAE rise) through a 1.8 um stack,
*                                                            as fast as the inverter it replaces; EN low forces SAE low two gates
*                                                            after EN falls, so the latch resets at once and the cascade's
*                                                            precharge fits its 0.9 ns (from s2 instead, 3 um less on EN_IN, the
*                                                            MISS reset took 860 ps extracted, 1060 on the schematic at ss_cold)
XISA sa2 SAE VDD VSS inv wn=2u wp=6u                       ; SAE into the latch's clock inverter (7 um), reset PMOS, hold NOR (~12 fF)
XNH EN SAE ghold VDD VSS nor2 wn=0.15u wp=0.6u             ; hold gate: drives one 0.3 um switch, small load on EN
XMS VREF ghold VREFH VSS sg13_lv_nmos w=0.3u l=0.13u       ; NMOS passes 0.2-0.45 V; small: injection 1-5 mV, alike in the replica's rows, trimmed out
* wire loads (est.) from the drawn segment
XCW1 s1 VSS cparasitic c=1.4f ; wire load (est.) from the drawn segment
XCW2 s2 VSS cparasitic c=2.5f ; wire load (est.) from the drawn segment
XCW3 s3 VSS cparasitic c=1.4f ; wire load (est.) from the drawn segment
XCW4 sa1 VSS cparasitic c=5.5f ; wire load (est.) from the drawn segment
XCW5 sa2 VSS cparasitic c=1.75f ; wire load (est.) from the drawn segment
XCW6 gsh VSS cparasitic c=10.6f ; wire load (est.) from the drawn segment
XCW7 enb VSS cparasitic c=4.2f ; wire load (est.) from the drawn segment
.ends ml_share
