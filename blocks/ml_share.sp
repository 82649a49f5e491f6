* decml ml_share: segment precharge, charge share and sense timing.
* EN low: MP1 holds ML_a (MLA) at VDDML, MN2 holds ML_b (MLB) at 0, footer MN3 and share MN1
* off, VREFH joined to VREF. EN high: MP1 lets go, footer MN3 grounds the footed DML of the ML_a
* cells and the hold switch opens, straight from EN_IN; one fast stage pair later (~75 ps at tt,
* 130 ps at ss_cold, once MP1 is off) MN1 shares ML_a onto ML_b (unless FRZ is high: the replica
* freezes its levels at its own SAE). The early share gives the ML_b miss stack its Vds sooner:
* the ML_b miss, not the ML_a miss, sets t_sense (it must sit below the trimmed midpoint of match
* and ML_a miss by the separation rule, R10). SAE rises after two stages that fall through 2-NMOS
* stacks sized like the cells' compare stacks (DR9), so t_sense follows the one-bit-miss
* discharge over process (~270 ps at tt, ~440 ps at ss_cold, ~350 ps at sf_hot, the corner that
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

* timing stage: output falls through a 2-NMOS stack like a cell's compare stack (0.6 um), rises
* through a PMOS sized to reset the stage within the precharge.
.subckt ml_share_stk A Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.054p ps=1.38u   ; = cell's SL device (top), mid-node as the cell's
XMN2 n1 A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.054p pd=1.38u as=0.204p ps=1.88u  ; = cell's data device (foot)
XMP Y A VDD VDD sg13_lv_pmos w=0.4u l=0.13u                ; reset pull-up; small input load
.ends ml_share_stk

.subckt ml_share EN MLA MLB DML SAE VREF VREFH FRZ VDDML VDD VSS
* match-line devices
XMP1 MLA EN VDDML VDD sg13_lv_pmos w=0.8u l=0.13u          ; precharge: ML_a back to 0.95 VDD within 300 ps
XMN3 DML EN VSS VSS sg13_lv_nmos w=2u l=0.13u              ; footer >= 2 um: one-bit-miss stack stays cell-limited (DR9)
XMN1 MLA gsh MLB VSS sg13_lv_nmos w=2u l=0.13u             ; share: 2 um, settles ~60 ps near V0 where Vgs-Vt is small (DR10)
XMN2 MLB grst VSS VSS sg13_lv_nmos w=0.8u l=0.13u          ; ML_b reset; its junction puts V0 under 0.36 VDD at ff_hot (0.3 um: 0.369)
XNR EN gsh grst VDD VSS nor2 wn=0.15u wp=0.6u              ; ML_b reset only once MN1 is off (no VDDML-MN1-MN2 path)
XIEB EN enb VDD VSS inv wn=1.2u wp=0.6u                    ; EN phase for the share gate: NMOS-heavy, falls early in EN's rise
XNSH FRZ enb gsh VDD VSS nor2 wn=0.3u wp=4u                ; share gate = EN & !FRZ; 4 um stack PMOS: MN1's gate at VDD/2 ~75 ps after EN (tt), 130 ps (ss_cold)
* t_sense: two stack-limited falls with fast rises between, then a tapered buffer
XS1 EN s1 VDD VSS ml_share_stk                             ; stack fall 1
XMC1 VSS s1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u             ; NMOS gate cap on the stack node (~1 fF): sets t_sense to the rule at sf_hot, the binding corner
XI2 s1 s2 VDD VSS inv wn=0.3u wp=1.2u                      ; 2x PMOS: fast rise into the second stack stage
XS3 s2 s3 VDD VSS ml_share_stk                             ; stack fall 2
XISA1 s3 sa1 VDD VSS inv wn=0.6u wp=1.2u                   ; stack stage 2's load (with its own drains); 2x unit
XISA2 sa1 EN sa2 VDD VSS nand2 wn=2.4u wp=1.2u             ; sa2 = !(sa1 & EN): falling edge (SAE rise) through a 2.4 um stack,
*                                                            as fast as the inverter it replaces; EN low forces SAE low two gates
*                                                            after EN falls, so the latch resets at once and the cascade's
*                                                            precharge fits its 0.9 ns (the chain's own reset took ~380 ps)
XISA sa2 SAE VDD VSS inv wn=2u wp=6u                       ; SAE into the latch's clock inverter (7 um), reset PMOS, hold NOR (~12 fF)
XNH EN SAE ghold VDD VSS nor2 wn=0.15u wp=0.6u             ; hold gate: drives one 0.3 um switch, small load on EN
XMS VREF ghold VREFH VSS sg13_lv_nmos w=0.3u l=0.13u       ; NMOS passes 0.2-0.45 V; small: injection 1-5 mV, alike in the replica's rows, trimmed out
.ends ml_share
