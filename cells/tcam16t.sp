* decml 16T NOR-type TCAM cell (plan: "Blocks and ports").
* Two 6T SRAMs hold D1 and D2; two 2-NMOS compare stacks pull ML to DML on a miss:
*   Miss = SL.D1 + SLB.D2.  Don't care: D1 = D2 = 0; stored 0: D1 = 1; stored 1: D2 = 1.
* A cell on ML_a returns its stacks to the footed DML; a cell on ML_b has DML tied to VSS by the
* segment (DR2). Junction areas: the SRAM devices leave as/ad/ps/pd at 0, so the kit's sg13_lv
* wrapper computes them from w and ng (0.34 um diffusion end); the compare stacks give theirs.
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
* Compare stacks: search-line device on ML, data device at the foot (R1). One of SL/SLB is always
* high (search lines do not reset), so every cell joins exactly one mid-node to ML whatever it
* stores, and the match level does not follow the stored data or the don't-cares. The mid-node is
* shared diffusion with no contact, as small as the layout allows (R9): given here as half of a
* 0.18 um poly-to-poly strip to each device (as/ps on the SL device, ad/pd on the data device);
* the contacted ends keep the wrapper's 0.34 um. W = 0.6 um: a one-bit miss must discharge
* ML_a and ML_b (~40 fF) in the sense window (DR9).
XMS1 ML SL x1 VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p pd=1.88u as=0.054p ps=1.38u   ; search line SL on ML, stack 1
XMD1 x1 d1 DML VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.054p pd=1.38u as=0.204p ps=1.88u  ; data D1 at the foot
XMS2 ML SLB x2 VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p pd=1.88u as=0.054p ps=1.38u  ; search line SLB on ML, stack 2
XMD2 x2 d2 DML VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.054p pd=1.38u as=0.204p ps=1.88u  ; data D2 at the foot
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
