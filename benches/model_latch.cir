* decml model bench, the latch's regeneration: the circuit. benches/model.py adds the title, the
* sign-off header, the SAE pulses, the inputs of each decision and the control section.
* The word latch alone (blocks/sense_latch.sp, schematic), its reference input at the midpoint's
* neighbourhood and its ML_b input a few mV to 100 mV either side, both from stiff sources, so that
* its delay from SAE follows its input alone: t = T_L0 + TAU ln((VDD/2) / |dV|). Its offset T_L0 is
* taken on the extracted segment; TAU comes from here. Outputs loaded as in the word: MATCH by the
* next segment's enable gate, MISS by a NOR5 input.
* Supply node vd (not vdd: a node named like a .param in a long instance line is misread).
.include blocks/gates.sp
.include blocks/sense_latch.sp

VDD vd 0 PWL(0 0 0.1n {vdd})             ; core supply, ramped from 0
XBSAE saes sae vd 0 buf wn=2u wp=6u      ; SAE through a gate sized as the segment's SAE driver
RP vps inp 100                           ; ML_b side, stiff
RN vns inn 100                           ; reference side, stiff
XL inp inn sae match miss vd 0 sense_latch
XLG match vd lgo vd 0 nand2 wn=1.2u wp=1.2u    ; MATCH: the next segment's enable gate
XCM match 0 cparasitic c=1.1f            ; wire load (est.) MATCH, as the segment's
XLX miss lxo vd 0 inv wn=1u wp=6u        ; MISS: a NOR5 input (1 um NMOS, the 6 um stack PMOS)
XCX miss 0 cparasitic c=1.1f             ; wire load (est.) MISS, as the segment's
