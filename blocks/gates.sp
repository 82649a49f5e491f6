* decml: static CMOS gates shared by the periphery blocks (SG13G2 lv devices, 1.2 V).
* Sizes: unit NMOS 0.3/0.13 um, PMOS 0.6/0.13 um (hole mobility about half); a gate's x
* parameters scale a stage for its load. Junction areas: as/ad/ps/pd are left at 0, so the kit's
* sg13_lv wrapper computes them from w and ng (0.34 um diffusion end).
* Stacked devices are widened by the stack depth so a gate switches like the unit inverter.

.subckt inv A Y VDD VSS wn=0.3u wp=0.6u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u   ; pull-down
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u   ; pull-up, 2x for hole mobility
.ends inv

.subckt nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XMN1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u   ; 2-stack: 2x unit
XMN2 n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends nand2

.subckt nor2 A B Y VDD VSS wn=0.3u wp=1.2u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP1 n1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u   ; 2-stack PMOS: 2x of 0.6
XMP2 Y B n1 VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor2

.subckt and2 A B Y VDD VSS
XNA A B n VDD VSS nand2
XIY n Y VDD VSS inv wn=0.6u wp=1.2u   ; 2x output stage for a segment's EN fan-out
.ends and2

.subckt nand4 A B C D Y VDD VSS wn=1.2u wp=0.6u
XMN1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u   ; 4-stack: 4x unit
XMN2 n1 B n2 VSS sg13_lv_nmos w={wn} l=0.13u
XMN3 n2 C n3 VSS sg13_lv_nmos w={wn} l=0.13u
XMN4 n3 D VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPD Y D VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends nand4

.subckt nor4 A B C D Y VDD VSS wn=0.3u wp=2.4u
XMNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMNC Y C VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMND Y D VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMP1 n1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u   ; 4-stack PMOS: 4x of 0.6
XMP2 n2 B n1 VDD sg13_lv_pmos w={wp} l=0.13u
XMP3 n3 C n2 VDD sg13_lv_pmos w={wp} l=0.13u
XMP4 Y D n3 VDD sg13_lv_pmos w={wp} l=0.13u
.ends nor4

* Transmission gate: conducts when EN is high (ENB low).
.subckt tg A B EN ENB VDD VSS wn=0.3u wp=0.6u
XMN A EN B VSS sg13_lv_nmos w={wn} l=0.13u
XMP A ENB B VDD sg13_lv_pmos w={wp} l=0.13u
.ends tg

* Positive-edge master-slave D flip-flop, static (transmission gates with feedback).
* Q and QB are buffered so the load does not touch the storage nodes.
.subckt dffp D CK Q QB VDD VSS
XICB CK ckb VDD VSS inv                 ; local clock phases
XICI ckb cki VDD VSS inv
XT1 D m1 ckb cki VDD VSS tg             ; master transparent while CK is low
XI1 m1 m2 VDD VSS inv
XI2 m2 m3 VDD VSS inv wn=0.15u wp=0.15u ; weak feedback keeper
XT2 m3 m1 cki ckb VDD VSS tg            ; master holds while CK is high
XT3 m2 s1 cki ckb VDD VSS tg            ; slave transparent while CK is high
XI3 s1 s2 VDD VSS inv
XI4 s2 s3 VDD VSS inv wn=0.15u wp=0.15u ; weak feedback keeper
XT4 s3 s1 ckb cki VDD VSS tg            ; slave holds while CK is low
XIQB s1 Q VDD VSS inv wn=0.6u wp=1.2u   ; s1 = !m2 = D sampled: Q, 2x for its load
XIQ Q QB VDD VSS inv wn=0.6u wp=1.2u
.ends dffp

* Non-inverting buffer: a bench's logic source (PWL into it) gets a real gate's impedance and edges.
.subckt buf A Y VDD VSS wn=0.6u wp=1.2u
XI1 A n VDD VSS inv
XI2 n Y VDD VSS inv wn={wn} wp={wp}
.ends buf

* A word's segment enable: EN = !EVALB & !MB, one stage after the bank's EVALB line. MB (the
* pre-select's miss, held since precharge) sits at the supply end of the PMOS stack, EVALB, which
* arrives last, at the output. Sized for EN rising into two segments' EN_IN and wire (~40 fF).
.subckt en_gate EVALB MB EN VDD VSS
XMP1 n1 MB VDD VDD sg13_lv_pmos w=16u l=0.13u       ; static input, wide: most of the stack's drive at no cost to EVALB
XMP2 EN EVALB n1 VDD sg13_lv_pmos w=8u l=0.13u      ; EVALB's gate: ~10 um of load a word on the bank's line; EN's
*                                                   edge into 2 x ~10 um of EN_IN: 4 um took 270 ps 10-90 (ss_cold)
XMNA EN EVALB VSS VSS sg13_lv_nmos w=3u l=0.13u     ; EN falls with EVALB's rise: the precharge (1.5 um: 145 ps, tt)
XMNB EN MB VSS VSS sg13_lv_nmos w=1u l=0.13u        ; a pre-select miss holds EN low
.ends en_gate
