* decml model bench, block characterisation: the circuit. benches/model.py adds the title, the
* sign-off header and netlist (segment extracted; timing, sl_driver, wl_driver schematic; the SLE tree's subckt
* in the parts file), the
* stimulus of each search and the control section.
* One segment X: EN_IN from the word's EN0 gate (after the timing block on the SLE pin), as
* B1; MATCH into B2's enable gate, as B1; MISS into the NOR5's input nearest Word_out, as B2. The
* word's gates are its own lines (word_parts.sp, taken by model.py from blocks/word.sp and
* blocks/preselect.sp), so a change there reaches this bench. A1 is a load, the gates on its EN_IN
* lumped; B2 as below.
* Supply node vd (not vdd: a node named like a .param in a long instance line is misread).
.include blocks/gates.sp
.include word_parts.sp

VDD vd 0 PWL(0 0 0.1n {vdd})             ; core supply, ramped from 0 (defined power-up)
VDDMX vddmx 0 PWL(0 0 0.1n {vdd})        ; X's match-line supply: each outcome's charge is read here
VDDML vddml 0 PWL(0 0 0.1n {vdd})        ; the load segments' match-line supply

* SLE: the pin (sle_pin), driven as the word bench drives it, into the macro's SLE tree (the key
* latches' and capture branches; blocks/sle_tree.sp, its subckt in the parts file) and the timing block
RSLE sles sle_pin 200                    ; the host's clock buffer into the SLE pin
XCSP sle_pin 0 cparasitic c=5f           ; wire load (est.) pin to the tree's and timing's first stages
XSLT sle_pin kck kckp cck vd 0 sle_tree
XCWK kck 0 cparasitic c=372f           ; the other 62 segment columns' key-latch clock gates (~6 fF each, est.)
XCWKP kckp 0 cparasitic c=160f           ; the 16 pre-select columns' key-latch clock gates (~10 fF each, est.)
XCWC cck 0 cparasitic c=30f              ; the 17 words' capture inverters (est.)

* EVAL: the timing block on the bank's EVALB line, from the pin, with the bank's 16 other words as its load
XTIM sle_pin eval evalb vd 0 timing
XCWEV evalb 0 cparasitic c=40f           ; wire load (est.) EVALB to the bank's 16 other words
XEVN 0 evalb 0 0 sg13_lv_nmos w=64u l=0.13u    ; load: 16 more words' EN0, PS_MISS and EVAL gates, NMOS (3 + 0.4 + 0.6 um)
XEVP vd evalb vd vd sg13_lv_pmos w=173u l=0.13u ; load: their PMOS gates (8 + 1.6 + 1.2 um)

* pre-select result, static within a search: !PS_MATCH through a gate (PS_MATCH low in the idle search)
XPSB psms psmb vd 0 buf

* VREF: a source through ref4's tap and mux impedance, the bank wire near the segment
XRV vrs vref 0 rppd w=0.5u l=7.5u        ; ~4 kOhm: ref4 tap + mux source impedance
XCV vref 0 cparasitic c=30f              ; wire load (est.) bank VREF near the segment

* write: one word line through its driver
XBSEL sels sel vd 0 buf
XBWE wes we vd 0 buf
XWL sel we wl vd 0 wl_driver
XCWL wl 0 cparasitic c=150f              ; wire load (est.) the word's other 64 cells on WL (gates and wire)

* columns: stored bit i = i mod 2 (even bits 0: D1 = 1; odd bits 1: D2 = 1), no don't-cares.
* Bits 0 (ML_a) and 10 (ML_b) through their own key latches (sl_driver), toggled by the searches; the
* other 14 hold the matching key and the write data on static drivers (sl_driver's output stages).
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
XBK10 k10s k10 vd 0 buf                  ; key bit 10
XSD10 k10 kck hi lo sl_10 slb_10 bl1_10 bl1b_10 bl2_10 bl2b_10 vd 0 sl_driver
XCC0 sl_0 0 cparasitic c=20.4f           ; wire load (est.) the column's 17 other rows, 0.7 fF gate + 0.5 fF wire each
XCC0B slb_0 0 cparasitic c=20.4f         ; as XCC0
XCC10 sl_10 0 cparasitic c=20.4f         ; as XCC0
XCC10B slb_10 0 cparasitic c=20.4f       ; as XCC0

* segment X (FRZ low, latch clock SAEL = SAE, as the word ties them)
XX wl
+ bl1_0 bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_10 bl1_o bl1_e bl1_o bl1_e bl1_o
+ bl1b_0 bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_10 bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o
+ bl2_0 bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_10 bl2_o bl2_e bl2_o bl2_e bl2_o
+ bl2b_0 bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_10 bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o
+ sl_0 sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_10 sl_o sl_e sl_o sl_e sl_o
+ slb_0 slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_10 slb_o slb_e slb_o slb_e slb_o
+ en0 vref vrefh_x 0 mlb_x sae_x sae_x match_x miss_x vddmx vd 0 segment

* A1's EN_IN as a load: the gates that EN_IN drives in a segment (ml_share's MP1 0.8, MN3 2, the
* first t_sense stage 1.4 + 0.4, the EN-phase inverter 2.4 + 0.6, SAE's nand2 2.4 + 1.2, two nor2
* inputs 0.3 + 1.2; um of NMOS + PMOS), lumped, and the segment's EN_IN wire
XLAN 0 en0 0 0 sg13_lv_nmos w=8.5u l=0.13u     ; A1's EN_IN, NMOS gates
XLAP vd en0 vd vd sg13_lv_pmos w=4.2u l=0.13u  ; A1's EN_IN, PMOS gates
XLAE en0 0 cparasitic c=13.7f            ; wire load (est.) A1's EN_IN, as the segment's
* B2 on B2's enable gate. Timing run (b2seg = 1): a segment, all its bits matching, so that X's
* MATCH sees the gate and the EN_IN it drives in the word; its MISS stays low, its MATCH drives
* nothing. Energy run: the gates on its EN_IN lumped as A1's (B2's own timing is not read there).
.if (b2seg == 1)
XLB wl
+ bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o bl1_e bl1_o
+ bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o bl1b_e bl1b_o
+ bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o bl2_e bl2_o
+ bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o bl2b_e bl2b_o
+ sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o sl_e sl_o
+ slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o slb_e slb_o
+ en_b2 vref vrefh_l 0 mlb_l sae_l sae_l match_l miss_l vddml vd 0 segment
.else
XLBN 0 en_b2 0 0 sg13_lv_nmos w=8.5u l=0.13u   ; B2's EN_IN, NMOS gates (as A1's)
XLBP vd en_b2 vd vd sg13_lv_pmos w=4.2u l=0.13u ; B2's EN_IN, PMOS gates
XLBE en_b2 0 cparasitic c=13.7f          ; wire load (est.) B2's EN_IN, as the segment's
.endif
* Word_out: the bank's output wire and receiving gate (as the word bench)
XCWOUT word_out 0 cparasitic c=10f       ; wire load (est.) Word_out to the bank's output
XLOUT word_out lo1 vd 0 inv              ; the receiving gate
