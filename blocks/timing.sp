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
XT1 SLE t1 VDD VSS inv wn=3u wp=5u        ; pin stage: 8 um of the pin's 50 fF (9 um: 52 fF in all at ff_hot)
* The line driver's NMOS and PMOS have pre-drivers of their own, each skewed for the edge that
* its device switches on: the search's edge (EVALB falling) and the precharge's (EVALB rising)
* both take two stages after t1, and neither pre-driver carries the other device's gate.
XT2N t1 pd VDD VSS inv wn=6u wp=12u       ; rises on the pin's rise into XT3N (~80 fF), falls on its fall to let XT3P pull up
XT2P t1 pu VDD VSS inv wn=12u wp=6u       ; falls on the pin's fall into XT3P (~80 fF), rises on its rise to let XT3N pull down
XT3N EVALB pd VSS VSS sg13_lv_nmos w=40u l=0.13u   ; pulls the EVALB line (~450 fF) down for the search
XT3P EVALB pu VDD VDD sg13_lv_pmos w=40u l=0.13u   ; pulls it up for the precharge: a single 40/24 um inverter
*                                                    driven from t2 let EVALB rise 375 ps after the pin's fall
*                                                    at ss_cold, and B2's WORD_OUT had not reset by the next rise
*                                                    (both devices conduct briefly at each edge: a short crowbar)
XED EVALB EVAL VDD VSS inv wn=1.0u wp=2.0u  ; EVAL for the bank's hold switches: off the search path
.ends timing
