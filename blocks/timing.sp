* decml search timing (plan: "Organisation", R12, R19): the SLE pin buffered onto the bank's
* EVALB line (active low) and EVAL. Every column's key is latched while SLE is low and the search
* lines settle in precharge, so nothing is launched at the SLE rise and this path holds no
* replica: EVALB falls three inverters after the pin, and each word's EN0 is one gate after EVALB
* (blocks/gates.sp en_gate). DR4 is a key set-up requirement (the datasheet's set-up to the SLE
* pin's rise): each word's PS_MATCH settles before EVALB falls.
* The input is the SLE pin itself (the search path leaves the macro's SLE tree at its first
* stage; the key latches' and the capture's branch is blocks/sle_tree.sp, on the same pin). The
* pin's input capacitance is at most 50 fF (plan, R19): this block takes XT1's 12 um of gate.
* Sizes are skewed for the edge that starts a search (pin rise -> EVALB fall -> EN0 rise); the
* other edge (pin fall -> EVALB rise -> EN0 fall, the precharge) has the 0.9 ns of SLE low, and
* is kept within about 250 ps at ss_cold so that the segments have their precharge.
* Loads: EVALB carries 17 words' EN0 gates (8 um PMOS, 3 um NMOS) and PS_MISS gates (1.6 + 0.4 um)
* and ~40 fF of wire: about 450 fF. EVAL drives the bank's hold-switch drivers.
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt timing SLE EVAL EVALB VDD VSS
XT1 SLE t1 VDD VSS inv wn=2u wp=4u        ; pin stage: 6 um (~12 fF) of the pin's 50 fF
XT2 t1 t2 VDD VSS inv wn=6u wp=16u        ; PMOS-strong for the rise; ~45 fF to XT1, fan-out ~2.8
XT3 t2 EVALB VDD VSS inv wn=40u wp=24u    ; the EVALB line driver: 40 um NMOS pulls ~450 fF down for the search;
*                                           24 um PMOS starts the precharge (8 um took 0.6 ns to full swing
*                                           at ss_cold in the former nand3)
XED EVALB EVAL VDD VSS inv wn=1.0u wp=2.0u  ; EVAL for the bank's hold switches: off the search path
.ends timing
