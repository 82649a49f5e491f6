* decml search-line and write bit-line driver, one segment column (plan: "Blocks and ports", R12).
* The key passes a latch that is transparent while SLE is low and holds while SLE is high, as the
* pre-select's columns do (blocks/psl_driver.sp): the key that a host registers on the SLE fall
* reaches SL/SLB during precharge, so the search lines are settled (and ML_a precharged again)
* before the SLE rise, and nothing is launched at the rise. Only toggled columns switch.
* SLE here is the key latches' branch of the macro's SLE tree (blocks/sle_tree.sp, KCK), not the
* pin: the latch closes one branch delay after the pin's rise, which the key's hold covers
* (datasheet). KEY must be set up to the pin's rise (datasheet) and held until the latch closes.
* The write bit lines are write-only and full swing: BL1 = W1, BL1B = !W1, BL2 = W2, BL2B = !W2,
* held statically; a write happens while one WL is high (SLE low).
* Clock load: ~3 um of gate on SLE a column (80 columns share the branch).
* Loads: a column of 18 rows (16 words + the replica's two): per row one 0.4 um compare gate
* (~0.7 fF) and ~0.5 fF of wire on SL and SLB (~22 fF), one 0.2 um access gate and ~0.5 fF of wire
* on each bit line (~15 fF).
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt sl_driver KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS
XCB SLE ckb VDD VSS inv wn=0.3u wp=0.6u                ; local clock phase for the two input TGs' NMOS (~2 fF); the latch
*                                                        opens on SLE's fall through the TGs' PMOS at once
* latch: two nodes, la = KEY and lb = !KEY, each one stage from its search line (as psl_driver)
XKI KEY kb VDD VSS inv wn=0.6u wp=1.2u                 ; kb = !KEY for lb, before the latch
XTA KEY la ckb SLE VDD VSS tg wn=0.5u wp=1.0u          ; input TG: la = KEY; drives XSB (3.6 um) and the keeper
XTB kb lb ckb SLE VDD VSS tg wn=0.5u wp=1.0u           ; input TG: lb = !KEY; drives XSL and the keeper
* weak cross-coupled keeper, 0.15/0.5 um devices: holds la and lb while SLE is high (both TGs off) against
* leakage only; long channels so that the TGs overpower it at once while SLE is low (0.13 um ones
* slowed the opening by ~40 ps at ss_cold)
XKAN lb la VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKAP lb la VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XKBN la lb VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKBP la lb VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XSL lb SL VDD VSS inv wn=1.2u wp=2.4u                  ; SL = KEY: ~22 fF column in ~150 ps at ss_cold; the search lines
*                                                        settle in precharge, off the search path
XSB la SLB VDD VSS inv wn=1.2u wp=2.4u                 ; SLB = !KEY, as XSL
* write bit lines, static
XB1B W1 BL1B VDD VSS inv wn=0.6u wp=1.2u               ; write bit line BL1B = !W1: 15 fF, edges only need to fit a 1 ns write
XB1 BL1B BL1 VDD VSS inv wn=0.6u wp=1.2u               ; BL1 = W1
XB2B W2 BL2B VDD VSS inv wn=0.6u wp=1.2u               ; BL2B = !W2
XB2 BL2B BL2 VDD VSS inv wn=0.6u wp=1.2u               ; BL2 = W2
.ends sl_driver
