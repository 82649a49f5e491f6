* decml search timing (plan: "Organisation", DR4): EVAL = SLE delayed by a replica of the segment
* columns' launch, so that no segment evaluates on a stale key. The pre-select is not in this path:
* its key is latched during precharge (blocks/psl_driver.sp) and PS_MATCH settles before EVAL rises
* (DR4 is a key set-up requirement). EVAL falls with SLE.
* The launch is sl_driver's: SLE -> clock phase ckb -> slave TG -> XOA/XOB -> XSL/XSB into a full
* segment column (18 rows of 0.4 um compare gates and wire). A search line that turns on (rising)
* opens a miss stack, one that turns off (falling) closes one: EVAL must follow both, so there are
* two replicas, each a copy of its path stage by stage with the same gate, size and load:
*  RR, SL rising: slave TG passing a 1 (its PMOS waits for ckb) -> XOB falling -> XSB rising.
*  RF, SL falling: slave TG passing a 0 (on SLE's NMOS half at once) -> XOA rising -> XSL falling,
*   then an inverter (slfb) so that both replicas end on a rising edge.
* EVAL = SLE & RR & RF: a nand3 and a driver into the EVAL line; their delay past the replica's
* 50% crossing is the margin (>= 60 ps at every corner, as the replica tracks the real column).
* Between searches (SLE low) both replicas return to their start state through reset devices.
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt timing SLE EVAL EVALB VDD VSS
* ---- clock phase, shared by both replicas as sl_driver's XCB is by its two slaves
XCB SLE ckb VDD VSS inv wn=1.0u wp=2.0u                ; as sl_driver XCB
XDT1 VSS VSS ckb SLE VDD VSS tg                        ; load: sl_driver XT1's gates (master input)
XDT2 VDD VDD SLE ckb VDD VSS tg                        ; load: sl_driver XT2's gates (master keeper)
* ---- RF: SL falling (slave node sa falls through the TG's NMOS as SLE rises)
XI1 VDD m2 VDD VSS inv wn=0.9u wp=1.8u                 ; as sl_driver XI1, output held 0
XI1B m2 m4 VDD VSS inv wn=0.9u wp=1.8u                 ; load: XI1B on m2
XI2 m2 m3 VDD VSS inv wn=0.15u wp=0.15u                ; load: master keeper on m2
XT3 m2 sa SLE ckb VDD VSS tg wn=0.9u wp=1.8u           ; as XT3A; sa's load: XFA, ~as XOA
XKA slfb ka VDD VSS inv wn=0.15u wp=0.15u              ; as XKA, the slave keeper
XT4 ka sa ckb SLE VDD VSS tg                           ; as XT4A
XRS sa SLE VDD VDD sg13_lv_pmos w=0.8u l=0.13u         ; reset high while SLE is low, against the keeper's 0.15 um NMOS:
*                                                        0.3 um took > 0.6 ns (ss_cold); off at the SLE rise, a brief
*                                                        fight that only delays RF
XFA sa slfb VDD VSS inv wn=1.5u wp=6.0u               ; RF's done flag: sa inverted, rising into the nand3 (the SL
*                                                        driver's stages are left out: the EN0 gate stands in for them)
* ---- RR: SL rising (slave node sb rises through the TG's PMOS once ckb falls)
XJ1 VSS q2 VDD VSS inv wn=0.9u wp=1.8u                 ; as sl_driver XI1B, output held 1
XJ1B q2 q4 VDD VSS inv wn=0.9u wp=1.8u                 ; load: as XI1B's own input load on m4
XJ2 q2 q3 VDD VSS inv wn=0.15u wp=0.15u                ; load: keeper-sized
XU3 q2 sb SLE ckb VDD VSS tg wn=5.4u wp=10.8u          ; 6x XT3B: sb drives the nand3 (22 um), 6x XOB's gate
XU4 VSS sb VSS VDD VDD VSS tg                          ; load: XT4B's diffusion (no keeper: XRT holds sb low)
XRT sb ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; reset low while SLE is low; off as ckb falls, when the TG's
*                                                        PMOS opens: a fight that only delays RR
* ---- EVALB gate: nand3 (SLE & RR & RF) driving the bank's EVALB line itself; each word's EN0 is
* one NOR2 stage after it (blocks/gates.sp en_gate), so two stages follow the replica's search lines
* (four with an EVAL driver and a nand2-inverter EN0 gate: 400 ps at ss_cold, far past the 60 ps
* margin). The replica columns carry less than a real column's load so that EN0, not EVAL, lands
* the margin after the far-end search line.
XG1 EVALB sb VDD VDD sg13_lv_pmos w=2.0u l=0.13u      ; nand3 pull-ups on the replica flags: EVALB's rise is the
XG2 EVALB slfb VDD VDD sg13_lv_pmos w=2.0u l=0.13u     ;   precharge, which SLE's pull-up starts anyway
XG3 EVALB SLE VDD VDD sg13_lv_pmos w=24.0u l=0.13u     ; EVALB rises with SLE's fall and starts the precharge: 8 um
*                                                        took 0.6 ns to full swing at ss_cold, past the 0.9 ns reset
XG4 EVALB sb g1 VSS sg13_lv_nmos w=20.0u l=0.13u      ; 3-stack pull-down into ~300 fF (17 words' EN0 and PS_MISS
XG5 g1 slfb g2 VSS sg13_lv_nmos w=20.0u l=0.13u        ;   gates, wire); the replicas, last to arrive, at the output
XG6 g2 SLE VSS VSS sg13_lv_nmos w=20.0u l=0.13u        ;   end; their gates are part of the replica columns' load
XED EVALB EVAL VDD VSS inv wn=1.0u wp=2.0u             ; EVAL for the bank's hold switches: off the search path
.ends timing
