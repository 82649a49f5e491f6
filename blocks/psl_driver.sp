* decml pre-select search-line and write bit-line driver, one column (plan: "Blocks and ports";
* specification: "A static pre-select section resolves the 16 most significant bits during
* precharge"). Key bits 79..64 only; the 64 segment columns use blocks/sl_driver.sp.
* The key passes a latch that is transparent while SLE is low and holds while SLE is high: the key
* is set up during precharge (>= 0.6 ns before the SLE rise), so SL/SLB, the psel AOI22 and the AND
* tree settle before SLE rises, and the pre-select's search lines stay still while the segments
* evaluate. Key hold: KEY must stay until the SLE rise has closed the latch (as sl_driver's master).
* The write bit lines are as sl_driver: write-only, full swing, BL1 = W1, BL2 = W2 and complements.
* Loads: a pre-select column of 18 rows: per row the psel AOI's 0.6 um NMOS and 1.0 um PMOS gates
* and ~0.5 fF of wire on SL and SLB (~40 fF each); one 0.2 um access gate and ~0.5 fF of wire on
* each bit line (~15 fF).
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt psl_driver KEY SLE W1 W2 SL SLB BL1 BL1B BL2 BL2B VDD VSS
XCB SLE ckb VDD VSS inv wn=0.3u wp=0.6u                ; local clock phase: two TGs, nothing is timed from SLE here
* latch: transparent while SLE is low (ckb high), holds while SLE is high. The key's set-up sets
* how early a search must present its key, so the path KEY -> SL/SLB is short: no input inverter,
* SLB one stage after the latch node l1, SL two.
XT1 KEY l1 ckb SLE VDD VSS tg wn=1.0u wp=2.0u          ; input TG: l1 = KEY; drives XI1 and XSB (~9 um of gate)
XI1 l1 l2 VDD VSS inv wn=0.6u wp=1.2u                  ; l2 = !KEY: drives the keeper and XSL (~6 um of gate)
XI2 l2 l3 VDD VSS inv wn=0.15u wp=0.15u                ; weak keeper
XT2 l3 l1 SLE ckb VDD VSS tg                           ; feedback TG: closes the loop while SLE is high
XSL l2 SL VDD VSS inv wn=2.0u wp=4.0u                  ; SL = KEY: ~40 fF column in 120 ps 10-90% (tt); set-up only
XSB l1 SLB VDD VSS inv wn=2.0u wp=4.0u                 ; SLB = !KEY, straight off the latch node: two stages
*                                                        (0.5/1 um, then this) took 70 ps more at tt
* write bit lines, static, as sl_driver
XB1B W1 BL1B VDD VSS inv wn=0.6u wp=1.2u               ; write bit line BL1B = !W1: 15 fF, edges only need to fit a 1 ns write
XB1 BL1B BL1 VDD VSS inv wn=0.6u wp=1.2u               ; BL1 = W1
XB2B W2 BL2B VDD VSS inv wn=0.6u wp=1.2u               ; BL2B = !W2
XB2 BL2B BL2 VDD VSS inv wn=0.6u wp=1.2u               ; BL2 = W2
.ends psl_driver
