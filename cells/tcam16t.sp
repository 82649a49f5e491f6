* decml 16T NOR-type TCAM cell (plan: "Blocks and ports").
* Two 6T SRAMs hold D1 and D2; two 2-NMOS compare stacks pull ML to DML on a miss:
*   Miss = SL.D1 + SLB.D2.  Don't care: D1 = D2 = 0; stored 0: D1 = 1; stored 1: D2 = 1.
* A cell on ML_a returns its stacks to the footed DML; a cell on ML_b has DML tied to VSS by the
* segment (DR2). Junction areas: as/ad/ps/pd are left at 0, so the kit's sg13_lv wrapper computes
* them from w and ng (0.34 um diffusion end); the layout will share diffusions and give them.
.subckt tcam16t WL BL1 BL1B BL2 BL2B SL SLB ML DML VDD VSS
* SRAM 1: D1 on d1, its complement on d1b
XPD1A d1 d1b VSS VSS sg13_lv_nmos w=0.30u l=0.13u    ; pull-down, beta 1.5 over the pass gate for read-free stability
XPU1A d1 d1b VDD VDD sg13_lv_pmos w=0.15u l=0.13u    ; pull-up, minimum: the pass gate must overpower it on a write
XPG1A d1 WL BL1 VSS sg13_lv_nmos w=0.20u l=0.13u     ; pass gate, 1.3x the pull-up width for a sure write
XPD1B d1b d1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u    ; mirror of XPD1A
XPU1B d1b d1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u    ; mirror of XPU1A
XPG1B d1b WL BL1B VSS sg13_lv_nmos w=0.20u l=0.13u   ; mirror of XPG1A
* SRAM 2: D2 on d2
XPD2A d2 d2b VSS VSS sg13_lv_nmos w=0.30u l=0.13u    ; as SRAM 1
XPU2A d2 d2b VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPG2A d2 WL BL2 VSS sg13_lv_nmos w=0.20u l=0.13u
XPD2B d2b d2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XPU2B d2b d2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XPG2B d2b WL BL2B VSS sg13_lv_nmos w=0.20u l=0.13u
* Compare stacks: the data-gated device sits on ML, so ML sees only its drain; the SL-gated device
* sits on DML. W = 0.6 um each (0.4 um first cut): a one-bit miss must discharge ML_a and ML_b
* (~40 fF) in the sense window (DR9); 0.6 um cut t_sense ~30 ps at tt for the same separation and,
* with more drain on the 10 ML_b cells than the 6 ML_a ones, brought V0 from 0.38 to 0.36 VDD.
* Cost: +0.8 um of W in the four compare devices, ~+0.9 um2 if the stacks cannot fold into the
* 4.5 um height (over the 16 um2 budget: open). The mid node is set by the data device, not by SL.
XMD1 ML d1 x1 VSS sg13_lv_nmos w=0.60u l=0.13u       ; data D1 (0.6 um: t_sense, V0), top of stack 1
XMS1 x1 SL DML VSS sg13_lv_nmos w=0.60u l=0.13u      ; search line SL, foot of stack 1
XMD2 ML d2 x2 VSS sg13_lv_nmos w=0.60u l=0.13u       ; data D2, top of stack 2
XMS2 x2 SLB DML VSS sg13_lv_nmos w=0.60u l=0.13u     ; search line SLB, foot of stack 2
* Estimated wire loads of one cell pitch (~3.5 um wide, ~4.5 um tall)
XCWML ML VSS cparasitic c=1f      ; wire load (est.) match line across one cell
XCWWL WL VSS cparasitic c=1f      ; wire load (est.) word line across one cell
XCWSL SL VSS cparasitic c=0.5f    ; wire load (est.) search line down one cell
XCWSB SLB VSS cparasitic c=0.5f   ; wire load (est.)
XCWB1 BL1 VSS cparasitic c=0.5f   ; wire load (est.) bit line down one cell
XCWB2 BL1B VSS cparasitic c=0.5f  ; wire load (est.)
XCWB3 BL2 VSS cparasitic c=0.5f   ; wire load (est.)
XCWB4 BL2B VSS cparasitic c=0.5f  ; wire load (est.)
.ends tcam16t
