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
XCB SLE ckb VDD VSS inv wn=0.3u wp=0.6u                ; local clock phase: two minimum TGs, nothing timed from SLE here
XKI KEY kb VDD VSS inv wn=0.3u wp=0.6u                 ; key input inverter: one TG load
* latch: transparent while SLE is low (ckb high), holds while SLE is high
XT1 kb l1 ckb SLE VDD VSS tg                           ; input TG, minimum: the key has >= 0.6 ns of set-up
XI1 l1 l2 VDD VSS inv wn=0.6u wp=1.2u                  ; l2 = KEY; drives the keeper and the two output chains (~5 fF)
XI2 l2 l3 VDD VSS inv wn=0.15u wp=0.15u                ; weak keeper
XT2 l3 l1 SLE ckb VDD VSS tg                           ; feedback TG: closes the loop while SLE is high
* SL = KEY: two inverters from l2; SLB = !KEY: three, one of them from the latch's own l1 side
XPA l2 a VDD VSS inv wn=0.6u wp=1.2u                   ; taper ~5 into the SL driver
XSL a SL VDD VSS inv wn=3.0u wp=6.0u                   ; SL driver: ~40 fF column in ~70 ps 10-90% (tt); the key's
*                                                        set-up, not the search, waits for it
XPB l2 b1 VDD VSS inv wn=0.3u wp=0.6u                  ; !KEY, kept off the latch node l1
XPB2 b1 b VDD VSS inv wn=0.6u wp=1.2u                  ; taper ~5 into the SLB driver
XSB b SLB VDD VSS inv wn=3.0u wp=6.0u                  ; SLB driver, as XSL
* write bit lines, static, as sl_driver
XB1B W1 BL1B VDD VSS inv wn=0.6u wp=1.2u               ; write bit line BL1B = !W1: 15 fF, edges only need to fit a 1 ns write
XB1 BL1B BL1 VDD VSS inv wn=0.6u wp=1.2u               ; BL1 = W1
XB2B W2 BL2B VDD VSS inv wn=0.6u wp=1.2u               ; BL2B = !W2
XB2 BL2B BL2 VDD VSS inv wn=0.6u wp=1.2u               ; BL2 = W2
.ends psl_driver
