* decml SLE tree (plan: "Organisation", R19, RV1): the macro's own buffering of the SLE pin,
* except the search path, which leaves the pin at its first stage (blocks/timing.sp, on the same
* pin). Three branches, two pin stages:
*  KCKP, the pre-select columns' key latches' clock (16 columns, blocks/psl_driver.sp: transparent
*   while KCKP is low). Its fall opens the latches after the pin's fall; the key that a host
*   registers on the SLE fall then runs through SL/SLB, the psel cells and the AND tree to
*   PS_MATCH before EVALB falls (DR4), so this edge is the fast one: XK1 PMOS-strong, XKP
*   NMOS-strong, and a branch of its own, light (~130 fF).
*  KCK, the segment columns' key latches' clock (64 columns, blocks/sl_driver.sp): their search
*   lines only need to settle, with ML_a precharged again, before the SLE rise. A pin stage of
*   its own (XS1), so that its ~450 fF line does not load k1.
*  CCK, the capture clock: the word's capture flops take MATCH on its fall (one inverter in each
*   word, blocks/word.sp); two stages after the pin's fall, which the capture margin gains.
* The latches close after the pin's rise by the branches' delay: the key's hold to the pin's rise
* (datasheet) covers the slower of KCK and KCKP.
* Pin load: XK1's 8 um and XS1's 4 um of gate; with timing's XT1 (8 um) and ~5 fF of wire the pin
* takes 43 fF at ss_cold and 46 fF at ff_hot (charge over its rise, benches/unit/preselect_tb.sp;
* with XK1 at 10 um and XT1 at 9 um, 52 fF at ff_hot), so it is
* under its 50 fF (R19).
* Loads: KCK carries 64 columns' clock gates (local inverter 0.9 um, two input TG PMOS 1 um each:
* ~6 fF a column) and ~60 fF of wire: about 450 fF. KCKP: 16 columns (0.9 um and two 2 um TG PMOS:
* ~10 fF a column) and ~20 fF of wire: about 180 fF. CCK: 17 words' capture inverters (0.9 um)
* and ~40 fF of wire: about 70 fF.
* Junction areas: as/ad/ps/pd left at 0, computed by the kit's sg13_lv wrapper.
.include blocks/gates.sp
.subckt sle_tree SLE KCK KCKP CCK VDD VSS
XK1 SLE k1 VDD VSS inv wn=2u wp=6u        ; pin stage, PMOS-strong: k1 rises soon after the pin's fall
XKP k1 KCKP VDD VSS inv wn=16u wp=8u      ; pre-select latches' clock: 16 um NMOS opens them (KCKP falling into
*                                           ~180 fF); a branch of its own, so that this edge is not slowed by
*                                           the segment columns' ~450 fF
XCWP KCKP VSS cparasitic c=20f             ; wire load (est.) KCKP across 16 columns
XS1 SLE s1 VDD VSS inv wn=2u wp=2u        ; the segment latches' pin stage: 4 um
XS2 s1 KCK VDD VSS inv wn=12u wp=16u      ; segment latches' clock line driver (~450 fF): its rise closes 64 latches
*                                           after the pin's rise (~240 ps at ss_cold, as KCKP: the key's hold),
*                                           its fall opens them ~290 ps after the pin's fall, which their search
*                                           lines' settling in precharge can take
XCWK KCK VSS cparasitic c=60f              ; wire load (est.) KCK across 64 columns
XC2 k1 CCK VDD VSS inv wn=3u wp=6u        ; capture clock driver (~70 fF): 1/2 um left the capture ~0.8 ns after the
*                                           pin's fall at ss_cold
XCWC CCK VSS cparasitic c=40f              ; wire load (est.) CCK across 17 words
.ends sle_tree
