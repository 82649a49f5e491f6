* decml model bench, the transistor critical path: the circuit. benches/model.py adds the title, the
* sign-off header and netlist (segments extracted; timing, sl_driver, wl_driver schematic; the SLE tree's subckt
* in the parts file), the
* searches and the control section.
* SLE pin -> timing -> EVALB -> the word's EN0 gate -> B1 (matches) -> B2's enable gate -> B2
* (misses on bit 0, the last bit, on its ML_a) -> NOR5 -> Word_out. The word's gates are its own
* lines (word_parts.sp, taken by model.py from blocks/word.sp and blocks/preselect.sp). Branch A is
* a load: the gates on A1's EN_IN, lumped, and A2's enable gate on EN0; A1 and A2 are taken to
* match, so MISS_A1 and MISS_A2 stay low at the NOR5.
* VREF comes from a source at the characterised midpoint of the match and one-bit-miss ML_b levels
* at SAE (this bench shares no result with the trim bench), through ref4's source impedance.
* Supply node vd (not vdd: a node named like a .param in a long instance line is misread).
.include blocks/gates.sp
.include word_parts.sp

VDD vd 0 PWL(0 0 0.1n {vdd})             ; core supply, ramped from 0 (defined power-up)
VDDML vddml 0 PWL(0 0 0.1n {vdd})        ; match-line supply

* SLE: the pin (sle_pin), driven as the word bench drives it, into the macro's SLE tree (the key
* latches' and capture branches; blocks/sle_tree.sp, its subckt in the parts file) and the timing block
RSLE sles sle_pin 200                    ; the host's clock buffer into the SLE pin
XCSP sle_pin 0 cparasitic c=5f           ; wire load (est.) pin to the tree's and timing's first stages
XSLT sle_pin kck kckp cck vd 0 sle_tree
XCWK kck 0 cparasitic c=378f           ; the other 63 segment columns' key-latch clock gates (~6 fF each, est.)
XCWKP kckp 0 cparasitic c=160f           ; the 16 pre-select columns' key-latch clock gates (~10 fF each, est.)
XCWC cck 0 cparasitic c=30f              ; the 17 words' capture inverters (est.)

* EVAL: the timing block on the bank's EVALB line, from the pin, with the bank's 16 other words as its load
XTIM sle_pin eval evalb vd 0 timing
XCWEV evalb 0 cparasitic c=40f           ; wire load (est.) EVALB to the bank's 16 other words
XEVN 0 evalb 0 0 sg13_lv_nmos w=64u l=0.13u    ; load: 16 more words' EN0, PS_MISS and EVAL gates, NMOS (3 + 0.4 + 0.6 um)
XEVP vd evalb vd vd sg13_lv_pmos w=173u l=0.13u ; load: their PMOS gates (8 + 1.6 + 1.2 um)

* pre-select matched in every search: !PS_MATCH low through a gate
XPSB psms psmb vd 0 buf

* VREF at the characterised midpoint, through ref4's tap and mux impedance
XRV vrs vref 0 rppd w=0.5u l=7.5u        ; ~4 kOhm: ref4 tap + mux source impedance
XCV vref 0 cparasitic c=30f              ; wire load (est.) bank VREF near the segments

* write: one word line through its driver
XBSEL sels sel vd 0 buf
XBWE wes we vd 0 buf
XWL sel we wl vd 0 wl_driver
XCWL wl 0 cparasitic c=120f              ; wire load (est.) the word's other 48 cells on WL (gates and wire)

* columns: stored bit i = i mod 2 (even bits 0: D1 = 1; odd bits 1: D2 = 1), no don't-cares, the
* same in B1 (bits 31..16) and B2 (bits 15..0). Bit 0 through its own key latch (sl_driver): 0 in
* the matching searches, 1 in the last-bit miss (its SL rises: the SL-D1 stack of B2's cell 0). The
* other 31 columns hold the matching key and the write data on static drivers.
XHI vd hi vd 0 buf                       ; static levels through gates
XLO 0 lo vd 0 buf
XSLE_ lo sl_e vd 0 inv wn=2.5u wp=5u     ; even columns: SL = 0
XSBE hi slb_e vd 0 inv wn=2.5u wp=5u     ; SLB = 1
XSLO hi sl_o vd 0 inv wn=2.5u wp=5u      ; odd columns: SL = 1
XSBO lo slb_o vd 0 inv wn=2.5u wp=5u     ; SLB = 0
XB1E hi bl1_e vd 0 inv wn=0.6u wp=1.2u   ; even: W1 = 1, W2 = 0 (write drivers as sl_driver's)
XB1BE lo bl1b_e vd 0 inv wn=0.6u wp=1.2u
XB2E lo bl2_e vd 0 inv wn=0.6u wp=1.2u
XB2BE hi bl2b_e vd 0 inv wn=0.6u wp=1.2u
XB1O lo bl1_o vd 0 inv wn=0.6u wp=1.2u   ; odd: W1 = 0, W2 = 1
XB1BO hi bl1b_o vd 0 inv wn=0.6u wp=1.2u
XB2O hi bl2_o vd 0 inv wn=0.6u wp=1.2u
XB2BO lo bl2b_o vd 0 inv wn=0.6u wp=1.2u
XBK0 k0s k0 vd 0 buf                     ; key bit 0
XSD0 k0 kck hi lo sl_0 slb_0 bl1_0 bl1b_0 bl2_0 bl2b_0 vd 0 sl_driver
XCC0 sl_0 0 cparasitic c=20.4f           ; wire load (est.) the column's 17 other rows, 0.7 fF gate + 0.5 fF wire each
XCC0B slb_0 0 cparasitic c=20.4f         ; as XCC0

* B1: bits 31..16, all matching
XB1 wl
+ bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o
+ bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o
+ bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o
+ bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o
+ sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o
+ slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o
+ en0 vref vrefh_b1 0 mlb_b1 sae_b1 sae_b1 match_b1 miss_b1 vddml vd 0 segment

* B2: bits 15..0, bit 0 toggled
XB2 wl
+ bl1_0 bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o
+ bl1b_0 bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o
+ bl2_0 bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o
+ bl2b_0 bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o
+ sl_0 sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o
+ slb_0 slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o
+ en_b2 vref vrefh_b2 0 mlb_b2 sae_b2 sae_b2 match_b2 miss_b2 vddml vd 0 segment

* A1's EN_IN as a load: the gates that EN_IN drives in a segment (ml_share's MP1 0.8, MN3 2, the
* first t_sense stage 1.4 + 0.4, the EN-phase inverter 2.4 + 0.6, SAE's nand2 2.4 + 1.2, two nor2
* inputs 0.3 + 1.2; um of NMOS + PMOS), lumped, and the segment's EN_IN wire
XLAN 0 en0 0 0 sg13_lv_nmos w=8.5u l=0.13u     ; A1's EN_IN, NMOS gates
XLAP vd en0 vd vd sg13_lv_pmos w=4.2u l=0.13u  ; A1's EN_IN, PMOS gates
XLAE en0 0 cparasitic c=13.7f            ; wire load (est.) A1's EN_IN, as the segment's
* Word_out: the bank's output wire and receiving gate (as the word bench)
XCWOUT word_out 0 cparasitic c=10f       ; wire load (est.) Word_out to the bank's output
XLOUT word_out lo1 vd 0 inv              ; the receiving gate
