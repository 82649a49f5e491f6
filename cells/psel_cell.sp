* decml pre-select bit (plan: "Blocks and ports"): the TCAM cell's 12T storage and a static AOI22
* compare, full swing: MB = !(SL.D1 + SLB.D2), high when the bit matches or is don't care.
* Encoding as tcam16t: don't care D1 = D2 = 0; stored 0: D1 = 1; stored 1: D2 = 1.
* Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes them from w and
* ng (0.34 um diffusion end).
.subckt psel_cell WL BL1 BL1B BL2 BL2B SL SLB MB VDD VSS
XPD1A d1 d1b VSS VSS sg13_lv_nmos w=0.30u l=0.13u    ; storage as in tcam16t: pull-down 1.5x the pass gate
XPU1A d1 d1b VDD VDD sg13_lv_pmos w=0.15u l=0.13u    ; minimum pull-up, overpowered on a write
XPG1A d1 WL BL1 VSS sg13_lv_nmos w=0.20u l=0.13u     ; pass gate
XPD1B d1b d1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPU1B d1b d1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPG1B d1b WL BL1B VSS sg13_lv_nmos w=0.20u l=0.13u
XPD2A d2 d2b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPU2A d2 d2b VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPG2A d2 WL BL2 VSS sg13_lv_nmos w=0.20u l=0.13u
XPD2B d2b d2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPU2B d2b d2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPG2B d2b WL BL2B VSS sg13_lv_nmos w=0.20u l=0.13u
* AOI22 compare: it drives one nand4 input (~1.5 fF) and the wire to the tree
XN1 MB SL n1 VSS sg13_lv_nmos w=0.60u l=0.13u        ; 2-stack pull-down: MB's fall heads the miss path into PS_MATCH;
*                                                      0.6 um: at 0.4 um it took 117 ps from SL at tt
XN2 n1 d1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XN3 MB SLB n2 VSS sg13_lv_nmos w=0.60u l=0.13u
XN4 n2 d2 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XP1 p1 SL VDD VDD sg13_lv_pmos w=1.00u l=0.13u       ; 2-stack pull-up: MB's rise heads the slow PS_MATCH edge (DR4);
*                                                      1.0 um: 0.6 um took 84 ps from SL at tt
XP2 p1 d1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XP3 MB SLB p1 VDD sg13_lv_pmos w=1.00u l=0.13u
XP4 MB d2 p1 VDD sg13_lv_pmos w=1.00u l=0.13u
XCWWL WL VSS cparasitic c=1f      ; wire load (est.) word line across one cell
XCWMB MB VSS cparasitic c=1f      ; wire load (est.) MB to the tree
XCWSL SL VSS cparasitic c=0.5f    ; wire load (est.)
XCWSB SLB VSS cparasitic c=0.5f   ; wire load (est.)
XCWB1 BL1 VSS cparasitic c=0.5f   ; wire load (est.)
XCWB2 BL1B VSS cparasitic c=0.5f  ; wire load (est.)
XCWB3 BL2 VSS cparasitic c=0.5f   ; wire load (est.)
XCWB4 BL2B VSS cparasitic c=0.5f  ; wire load (est.)
.ends psel_cell
