* decml search timing (plan: "Organisation", DR4): EVAL = SLE delayed by a replica of the slowest
* path into PS_MATCH, plus a margin, so that evaluation starts after the pre-select has resolved at
* every corner. The replica copies each stage of that path with the same gate, size and load, so it
* follows the path's NMOS/PMOS mix at the skewed corners (sf_hot, fs_cold):
*   sl_driver: SLE -> slave TG passing a 0 (the slave node's fall) -> XOA -> XSL, SL falling into a
*   full pre-select column (18 rows of psel AOI gates) -> psel AOI22 rising through its 2-PMOS stack
*   with the switching device at the VDD end (stored 0, SL falling: the slowest MB rise).
* The tree after MB (nand4 falling on its NMOS stack, nor4 rising on its PMOS stack) is stood in for
* by the EVAL gate and driver themselves, a nand2 falling and an inverter rising: the same NMOS-then-
* PMOS order, so they follow the tree at the skewed corners, and their extra delay (the ~130 fF EVAL
* line against ps_match's ~12 fF) is the margin. A full copy of the tree ahead of this two-stage
* driver gave 240-300 ps of margin where 60 ps is asked (DR4).
* Between searches (SLE low) the replica returns to its mismatch state; EVAL falls with SLE at once
* (the nand2 gate).
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt timing SLE EVAL VDD VSS
* sl_driver's clock phase with its load of six TGs (the two replica TGs below and four dummies)
XCB SLE ckb VDD VSS inv wn=0.6u wp=1.2u                ; as sl_driver XCB
XDT1 VSS VSS ckb SLE VDD VSS tg                        ; load: sl_driver XT1's gates
XDT2 VDD VDD SLE ckb VDD VSS tg                        ; load: XT2's gates
XDT3 VDD VDD SLE ckb VDD VSS tg wn=0.9u wp=1.8u        ; load: XT3B's gates
XDT4 VSS VSS ckb SLE VDD VSS tg                        ; load: XT4B's gates
* master output held at 0 (a stored mismatch turning into a match: the slave node falls)
XI1 VDD m2 VDD VSS inv wn=0.9u wp=1.8u                 ; as sl_driver XI1: the slave TG's source
XI1B m2 m4 VDD VSS inv wn=0.9u wp=1.8u                 ; load: XI1B
XI2 m2 m3 VDD VSS inv wn=0.15u wp=0.15u                ; load: master keeper
* slave: opens on the SLE rise; set back high while SLE is low
XT3 m2 sa SLE ckb VDD VSS tg wn=0.9u wp=1.8u           ; as XT3A
XKA VSS ka VDD VSS inv wn=0.15u wp=0.15u               ; as XKA (input held so its output is high)
XT4 ka sa ckb SLE VDD VSS tg                           ; as XT4A
XRS sa SLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u         ; replica reset: the keeper alone took >1.2 ns to restore sa
*                                                        (fs_cold); off as SLE rises, a brief fight that only slows the replica
XOA sa oa VDD VSS inv wn=1.5u wp=3.0u                  ; as XOA
XKL oa kl VDD VSS inv wn=0.15u wp=0.15u                ; load: XKA's input on oa
XSL oa slr VDD VSS inv wn=4.0u wp=8.0u                 ; as XSL: slr falls as a matching SL does
* the column: 17 more rows of psel AOI gates (0.4 um NMOS, 1.0 um PMOS each) and 18 x 0.5 fF wire
XGN VSS slr VSS VSS sg13_lv_nmos w=6.8u l=0.13u        ; load: 17 x 0.4 um AOI NMOS gates
XGP VDD slr VDD VDD sg13_lv_pmos w=17u l=0.13u         ; load: 17 x 1.0 um AOI PMOS gates
XCWS slr VSS cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
* psel AOI22 in its slowest rising state: SL falls on stored 0 (D1 = 1, D2 = 0), SLB high
XN1 mbr slr n1 VSS sg13_lv_nmos w=0.40u l=0.13u        ; as psel_cell XN1..XN4
XN2 n1 VDD VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XN3 mbr VDD n2 VSS sg13_lv_nmos w=0.40u l=0.13u
XN4 n2 VSS VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XP1 p1 slr VDD VDD sg13_lv_pmos w=1.00u l=0.13u        ; as psel_cell XP1..XP4: switching device at VDD
XP2 p1 VDD VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XP3 mbr VDD p1 VDD sg13_lv_pmos w=1.00u l=0.13u
XP4 mbr VSS p1 VDD sg13_lv_pmos w=1.00u l=0.13u
XCWM mbr VSS cparasitic c=1f ; wire load (est.) as psel_cell MB
XT1 VDD VDD VDD mbr nbr VDD VSS nand4 wn=2.0u wp=0.6u  ; load: MB's tree input (preselect XN0, bottom input)
* EVAL gate and driver: the tree's stand-in and the margin
XEG mbr SLE evb VDD VSS nand2 wn=0.9u wp=0.9u          ; EVAL = SLE & replica, falls with SLE at once; size sets the margin
XED evb EVAL VDD VSS inv wn=5.0u wp=10.0u              ; EVAL driver: 17 rows of EN gating (~50 um of gates) and ~40 fF wire
.ends timing
