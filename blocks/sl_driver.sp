* decml search-line and write bit-line driver, one column (plan: "Blocks and ports").
* The key flop takes KEY on the SLE rise and launches SL/SLB; only toggled columns switch.
* The write bit lines are write-only and full swing: BL1 = W1, BL1B = !W1, BL2 = W2, BL2B = !W2,
* held statically; a write happens while one WL is high (SLE low).
* Used on the 64 segment columns only (the 16 pre-select columns latch their key during precharge:
* blocks/psl_driver.sp). Loads: a column of 18 rows (16 words + the replica's two): per row one
* 0.4 um compare gate (~0.7 fF) and ~0.5 fF of wire on SL and SLB (~22 fF), one 0.2 um access gate
* and ~0.5 fF of wire on each bit line (~15 fF).
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
*
* Key flop: the SLE to far-end SL/SLB delay sets EVAL (blocks/timing.sp), so this is not the
* shared dffp (its clock buffers, slave and Q/QB chain gave 350 ps SLE to SL at tt). Here:
* - SLE itself is one clock phase and one local inverter the other: the slave opens on SLE's NMOS
*   half at once.
* - The master holds KEY in both polarities on strong inverter outputs (m2 = KEY, m4 = !KEY) before
*   SLE rises; two slaves, one a polarity, take them, so SL and SLB are each two inverters from
*   their slave node (no Q -> QB chain). Both slaves have a weak keeper for long SLE-low holds.
* blocks/timing.sp copies this path stage by stage, both edges, into a full segment column.
.include blocks/gates.sp
.subckt sl_driver KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS
XKI KEY kb VDD VSS inv                                 ; key input inverter, outside the SLE path
XCB SLE ckb VDD VSS inv wn=1.0u wp=2.0u                ; local clock phase: drives 6 TG gates (~6 fF); a slave node's rise
*                                                        (SL/SLB rising: the miss path) waits for ckb to open the TG's PMOS
* master: transparent while SLE is low
XT1 kb m1 ckb SLE VDD VSS tg                           ; master input
XI1 m1 m2 VDD VSS inv wn=0.9u wp=1.8u                  ; m2 = KEY: the source behind slave A's TG; drives XI1B and the keeper
XI2 m2 m3 VDD VSS inv wn=0.15u wp=0.15u                ; weak keeper
XT2 m3 m1 SLE ckb VDD VSS tg                           ; master holds while SLE is high
XI1B m2 m4 VDD VSS inv wn=0.9u wp=1.8u                 ; m4 = !KEY for slave B, settled before SLE rises; as XI1
* slave A (SL): transparent while SLE is high; sa = KEY
XT3A m2 sa SLE ckb VDD VSS tg wn=0.9u wp=1.8u          ; 3x TG: sa's load is the 3 um XOA gate and the keeper; sa falls
*                                                        through this NMOS as SLE rises, rises once ckb opens the PMOS
XOA sa oa VDD VSS inv wn=1.0u wp=2.0u                  ; taper ~2.5 into the SL driver; also the keeper's forward half
XKA oa ka VDD VSS inv wn=0.15u wp=0.15u                ; weak keeper
XT4A ka sa ckb SLE VDD VSS tg                          ; slave A holds while SLE is low
XSL oa SL VDD VSS inv wn=2.5u wp=5.0u                  ; SL driver: ~22 fF segment column and its own ~8 fF drain in ~50 ps
*                                                        10-90%; 4/8 um (sized for a pre-select column) only loaded oa
* slave B (SLB): the same on m4; sb = !KEY
XT3B m4 sb SLE ckb VDD VSS tg wn=0.9u wp=1.8u          ; as XT3A
XOB sb ob VDD VSS inv wn=1.0u wp=2.0u                  ; as XOA
XKB ob kbb VDD VSS inv wn=0.15u wp=0.15u               ; weak keeper
XT4B kbb sb ckb SLE VDD VSS tg                         ; slave B holds while SLE is low
XSB ob SLB VDD VSS inv wn=2.5u wp=5.0u                 ; SLB driver, same as SL
* write bit lines, static
XB1B W1 BL1B VDD VSS inv wn=0.6u wp=1.2u               ; write bit line BL1B = !W1: 15 fF, edges only need to fit a 1 ns write
XB1 BL1B BL1 VDD VSS inv wn=0.6u wp=1.2u               ; BL1 = W1
XB2B W2 BL2B VDD VSS inv wn=0.6u wp=1.2u               ; BL2B = !W2
XB2 BL2B BL2 VDD VSS inv wn=0.6u wp=1.2u               ; BL2 = W2
.ends sl_driver
