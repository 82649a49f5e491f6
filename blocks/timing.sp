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
.subckt timing SLE EVAL VDD VSS
* ---- clock phase, shared by both replicas as sl_driver's XCB is by its two slaves
XCB SLE ckb VDD VSS inv wn=1.0u wp=2.0u                ; as sl_driver XCB
XDT1 VSS VSS ckb SLE VDD VSS tg                        ; load: sl_driver XT1's gates (master input)
XDT2 VDD VDD SLE ckb VDD VSS tg                        ; load: sl_driver XT2's gates (master keeper)
* ---- RF: SL falling (slave node sa falls through the TG's NMOS as SLE rises)
XI1 VDD m2 VDD VSS inv wn=0.9u wp=1.8u                 ; as sl_driver XI1, output held 0
XI1B m2 m4 VDD VSS inv wn=0.9u wp=1.8u                 ; load: XI1B on m2
XI2 m2 m3 VDD VSS inv wn=0.15u wp=0.15u                ; load: master keeper on m2
XT3 m2 sa SLE ckb VDD VSS tg wn=0.9u wp=1.8u           ; as XT3A
XKA oa ka VDD VSS inv wn=0.15u wp=0.15u                ; as XKA, the slave keeper
XT4 ka sa ckb SLE VDD VSS tg                           ; as XT4A
XRS sa SLE VDD VDD sg13_lv_pmos w=0.8u l=0.13u         ; reset high while SLE is low, against the keeper's 0.15 um NMOS:
*                                                        0.3 um took > 0.6 ns (ss_cold); off at the SLE rise, a brief
*                                                        fight that only delays RF
XOA sa oa VDD VSS inv wn=1.0u wp=2.0u                  ; as XOA
XSL oa slf VDD VSS inv wn=2.5u wp=5.0u                 ; as XSL: slf falls as a turning-off search line does
XGF VSS slf VSS VSS sg13_lv_nmos w=4.2u l=0.13u        ; load: 18 rows of 0.4 um compare gates (tcam16t XMS1), less
*                                                        the 3 um of XFI's gates that stand in for 7 of them
XCWF slf VSS cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
XFI slf slfb VDD VSS inv wn=0.6u wp=2.4u               ; RF's done flag, skewed for its rise into the nand3; its delay adds
*                                                        to RF's margin
* ---- RR: SL rising (slave node sb rises through the TG's PMOS once ckb falls)
XJ1 VSS q2 VDD VSS inv wn=0.9u wp=1.8u                 ; as sl_driver XI1B, output held 1
XJ1B q2 q4 VDD VSS inv wn=0.9u wp=1.8u                 ; load: as XI1B's own input load on m4
XJ2 q2 q3 VDD VSS inv wn=0.15u wp=0.15u                ; load: keeper-sized
XU3 q2 sb SLE ckb VDD VSS tg wn=0.9u wp=1.8u           ; as XT3B
XKB ob kbb VDD VSS inv wn=0.15u wp=0.15u               ; as XKB
XU4 kbb sb ckb SLE VDD VSS tg                          ; as XT4B
XRT sb ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; reset low while SLE is low; off as ckb falls, when the TG's
*                                                        PMOS opens: a fight that only delays RR
XOB sb ob VDD VSS inv wn=1.0u wp=2.0u                  ; as XOB
XSB ob slr VDD VSS inv wn=2.5u wp=5.0u                 ; as XSB: slr rises as a turning-on search line does
XGR VSS slr VSS VSS sg13_lv_nmos w=1.3u l=0.13u        ; load: 18 rows of 0.4 um compare gates (tcam16t XMS2), less
*                                                        the 5.9 um of nand3 input (XG1, XG4) that stand in for 15 of them
XCWR slr VSS cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
* ---- EVAL gate (nand3: SLE & RR & RF) and driver: the margin over the real far-end search line.
* Sized as one path with the pre-select's EN0 gate (slr -> nand3 -> EVAL across 17 words -> nand2
* -> EN0 into two segments' EN_IN), rising edges favoured (the falling ones reset in precharge).
* The nand3's inputs and XFI are counted in the replica columns' load (XGR, XGF are cut to match).
XG1 evb slr VDD VDD sg13_lv_pmos w=0.9u l=0.13u        ; nand3 pull-ups on the replica flags: minimum useful, they load them
XG2 evb slfb VDD VDD sg13_lv_pmos w=0.9u l=0.13u
XG3 evb SLE VDD VDD sg13_lv_pmos w=5.0u l=0.13u        ; EVAL falls with SLE: the pre-select's latches open then and EN0
*                                                        must be low before a new key moves PS_MATCH; 0.9 um took ~0.5 ns
*                                                        at ss_cold
XG4 evb slr g1 VSS sg13_lv_nmos w=5.0u l=0.13u         ; 3-stack pull-down; the replicas, last to arrive, at the
XG5 g1 slfb g2 VSS sg13_lv_nmos w=5.0u l=0.13u         ;   output end; SLE at the foot has long settled
XG6 g2 SLE VSS VSS sg13_lv_nmos w=5.0u l=0.13u         ; 5 um: the gates stand in for column load, so the nand3 can be
*                                                        wide (2.4 um took 63 ps into XED at tt)
XED evb EVAL VDD VSS inv wn=8.0u wp=16.0u              ; EVAL driver, PMOS-heavy for the rise: 17 words' EN gating (~46 um
*                                                        of gate) and ~40 fF of wire, ~150 fF; 4 um NMOS: EVAL falls
*                                                        <= ~0.3 ns after SLE (3 um took 0.41 ns at ss_cold)
.ends timing
