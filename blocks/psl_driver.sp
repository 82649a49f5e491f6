* decml pre-select search-line and write bit-line driver, one column (plan: "Blocks and ports";
* specification: "A static pre-select section resolves the 16 most significant bits during
* precharge"). Key bits 79..64 only; the 64 segment columns use blocks/sl_driver.sp.
* The key passes a latch that is transparent while SLE is low and holds while SLE is high, as on
* every column (blocks/sl_driver.sp): SL/SLB, the psel AOI22 and the AND tree settle in precharge,
* and the pre-select's search lines stay still while the segments evaluate. SLE here is the key
* latches' branch of the SLE tree (blocks/sle_tree.sp, KCK). The path KEY (or the latch's opening)
* -> SL/SLB -> PS_MATCH sets the key's set-up to the SLE pin's rise (DR4, datasheet); the hold
* covers the branch's delay to the latch's closing. Clock load: ~4 um of gate on SLE a column.
* The write bit lines are as sl_driver: write-only, full swing, BL1 = W1, BL2 = W2 and complements.
* Loads: a pre-select column of 18 rows: per row the psel AOI's 0.6 um NMOS and 1.0 um PMOS gates
* and ~0.5 fF of wire on SL and SLB (~40 fF each); one 0.2 um access gate and ~0.5 fF of wire on
* each bit line (~15 fF).
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt psl_driver KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS
XCB SLE ckb VDD VSS inv wn=0.3u wp=0.6u                ; local clock phase for the two input TGs' NMOS (~3 fF); the latch
*                                                        opens on SLE's fall through the TGs' PMOS at once, their NMOS one
*                                                        stage later
* latch: two nodes, la = KEY and lb = !KEY, each one stage from its search line, so that both SL
* and SLB follow the latch's opening by a TG and one inverter (SL two inverters after a one-node
* latch took 110 ps more at ss_cold). The key's own inverter XKI sits before the latch: a key set
* up before the opening has already passed it.
XKI KEY kb VDD VSS inv wn=1.5u wp=3.0u                 ; kb = !KEY: charges lb and XSL's 9 um through XTB (0.6/1.2 um took
*                                                        230 ps at ss_cold); ~10 fF at the key pin
XTA KEY la ckb SLE VDD VSS tg wn=1.0u wp=2.0u          ; input TG: la = KEY; drives XSB (9 um) and the keeper
XTB kb lb ckb SLE VDD VSS tg wn=1.0u wp=2.0u           ; input TG: lb = !KEY; drives XSL and the keeper
* weak cross-coupled keeper, 0.15/0.5 um devices: holds la and lb while SLE is high (both TGs off) against
* leakage only; long channels so that the TGs overpower it at once while SLE is low (0.13 um ones
* slowed the opening by ~40 ps at ss_cold)
XKAN lb la VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKAP lb la VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XKBN la lb VSS VSS sg13_lv_nmos w=0.15u l=0.5u
XKBP la lb VDD VDD sg13_lv_pmos w=0.15u l=0.5u
XSL lb SL VDD VSS inv wn=3.0u wp=6.0u                  ; SL = KEY: ~40 fF column (17 AOI gates, wire); 2/4 um took 164 ps at ss_cold
XSB la SLB VDD VSS inv wn=3.0u wp=6.0u                 ; SLB = !KEY, as XSL
* write bit lines, static, as sl_driver
XB1B W1 BL1B VDD VSS inv wn=0.6u wp=1.2u               ; write bit line BL1B = !W1: 15 fF, edges only need to fit a 1 ns write
XB1 BL1B BL1 VDD VSS inv wn=0.6u wp=1.2u               ; BL1 = W1
XB2B W2 BL2B VDD VSS inv wn=0.6u wp=1.2u               ; BL2B = !W2
XB2 BL2B BL2 VDD VSS inv wn=0.6u wp=1.2u               ; BL2 = W2
.ends psl_driver
