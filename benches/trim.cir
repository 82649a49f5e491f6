* decml trim bench body; benches/trim.py adds the title, the sign-off header and netlist.
* Key K: bit i = i mod 2, constant. Patterns (R1): own = K; dc_a = K, bits 3..5 X (ML_a half);
* dc_b = K, bits 11..15 X (ML_b half); each as a matching copy and its bit-0 miss (SLB-D2 stack,
* as row X), each on a copy of the word's B2 enable gate.
* trim = 1: M and X written, trim search by rtl/trim_fsm.sv in the loop (d_cosim): steps of 4 cycles
* SLE low for VREF (R11), two searches at the datasheet's cycle, DECIDE read 2 cycles after the second (R9).
* trim = 0, code found: rows start as written; S1 from the operating point (the longest idle, R9),
* S2 one cycle later (back-to-back). Errors at each segment's SAE 50% rise; the replica's levels
* come from the last trim step, just before its join.
.include blocks/gates.sp
.include blocks/wl_driver.sp
.include blocks/timing.sp
.include blocks/replica.sp
.include benches/lib/bank.sp
.param code=8 trim=1
.param thi=1.6n tcy=2.5n           ; the datasheet's cycle and SLE high
.param tt0=11n tdt=17.5n           ; trim: first search, 4 cycles after the FSM's START edge; a step is 7 cycles
.param ts1=1.5n                    ; judged searches: S1 after the idle of the operating point, S2 = S1 + tcy
* reltol 1e-3 with trtol 1 (xtrtol 1 with the FSM's XSPICE devices in): the levels at SAE within
* 0.5 mV and the replica's within 0.8 mV of reltol 1e-4 with trtol 7, at 11% less CPU (trim bench,
* tt); reltol 1e-3 with trtol 7 put the ML_b levels at SAE 20 mV low (ref_error 45 mV against 25)
.option method=gear reltol=1e-3 trtol=1 xtrtol=1 klu

* Node names: no node may share a name with a .param (vdd, swap, ...): with a .param in the deck,
* ngspice rewrites such a node in a long X line into {name}, a new floating net. The supply net is
* vdds, the swap net swp.
VDD vdds 0 {vdd}
VDDML vddml 0 {vdd}                 ; the judged segments' match-line supply
VDDR vddmlr 0 {vdd}                 ; the replica's match-line supply, kept apart

.if (trim == 1)
* trim code and swap from rtl/trim_fsm.sv in the loop (d_cosim, Icarus; compiled by the .control)
* The search clock is digital: a d_osc at the cycle, rising 10 ps before each trim SLE rise, straight
* into the FSM (an analog pulse through the input bridge put four breakpoints a cycle in the analog
* solver, each restarting its time step at ~2 ps; a digital edge costs one time point)
VFCKC fckc 0 1                                                  ; the oscillator's control: one frequency
AFCK fckc dfck fsm_clk
.model fsm_clk d_osc cntl_array=[0 2] freq_array=[400e6 400e6] duty_cycle=0.5 rise_delay=1e-12 fall_delay=1e-12 init_phase={360*(0.5-((tt0-4*tcy-10p)/tcy-floor((tt0-4*tcy-10p)/tcy)))}   ; rises at tt0-4*tcy-10p + k*tcy
VFRS frs 0 PWL(0 0 0.5n 0 0.55n {vdd})                         ; rst_n, released before the first edge
VFST fst 0 PWL(0 0 {tt0-4*tcy-0.3n} {vdd} {tt0-4*tcy+1.2n} {vdd} {tt0-4*tcy+1.25n} 0)   ; START on one edge
AFIN [frs fst decide] [dfrs dfst dfdec] fsm_in
AFSM [dfck dfrs dfst dfdec] [dsw dc3 dc2 dc1 dc0 ddone dflag] trim_fsm_cosim
AFOUT [dsw dc3 dc2 dc1 dc0 ddone dflag] [sws c3s c2s c1s c0s tdone tflag] fsm_out
.model fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model trim_fsm_cosim d_cosim simulation="ivlng" sim_args=["trim_fsm.vvp"] delay=50p   ; clock to output
.model fsm_out dac_bridge out_low=0 out_high={vdd} t_rise=40p t_fall=40p
.else
* judged phase: the code that the trim found, held
VC3 c3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
VC2 c2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
VC1 c1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
VC0 c0s 0 dc {vdd*(code-2*floor(code/2))}
VSWAP sws 0 dc 0
.endif
XBC3 c3s c3 vdds 0 buf
XBC2 c2s c2 vdds 0 buf
XBC1 c1s c1 vdds 0 buf
XBC0 c0s c0 vdds 0 buf
XBSW sws swp vdds 0 buf

* reference and the bank's VREF load: 64 segments' hold caps and the replica's two (CN) in all; when
* trim = 0 six segments are held here and the replica is left out (its levels are read in the trim)
XREF c3 c2 c1 c0 vref vdds 0 ref4
XBANK vref eval vdds 0 bank_rest nrest={60+4*trim}
XCWV vref 0 cparasitic c=150f ; wire load (est.) bank VREF: ~600 um across four latch columns at ~0.2 fF/um, +25%

* SLE, EVAL (the timing block)
XBSLE sles sle vdds 0 buf wn=1u wp=2u     ; SLE driver: the timing block
XTIM sle eval evalb vdds 0 timing
XCWEV eval 0 cparasitic c=40f ; wire load (est.) EVAL across the bank

* write: SEL over each 1 ns slot, WE 0.1 to 0.55 ns into it (WL low before the data changes)
* search lines: the key is constant through the bench (a trim holds its key), so each search line
* is held by a copy of sl_driver's output stage (XSL, XSB: 2.5/5 um) from the key's level; the key
* flops would only clock.
VHI his 0 {vdd}
VLO los 0 0
XBKE los ke vdds 0 buf               ; K = 0 (even columns)
XBKO his ko vdds 0 buf               ; K = 1 (odd columns)
XSL0 ko sl_0 vdds 0 inv wn=2.5u wp=5u    ; SL_0 = K_0
XSB0 ke slb_0 vdds 0 inv wn=2.5u wp=5u   ; SLB_0 = !K_0
XSL1 ke sl_1 vdds 0 inv wn=2.5u wp=5u    ; SL_1 = K_1
XSB1 ko slb_1 vdds 0 inv wn=2.5u wp=5u   ; SLB_1 = !K_1
XSL2 ko sl_2 vdds 0 inv wn=2.5u wp=5u    ; SL_2 = K_2
XSB2 ke slb_2 vdds 0 inv wn=2.5u wp=5u   ; SLB_2 = !K_2
XSL3 ke sl_3 vdds 0 inv wn=2.5u wp=5u    ; SL_3 = K_3
XSB3 ko slb_3 vdds 0 inv wn=2.5u wp=5u   ; SLB_3 = !K_3
XSL4 ko sl_4 vdds 0 inv wn=2.5u wp=5u    ; SL_4 = K_4
XSB4 ke slb_4 vdds 0 inv wn=2.5u wp=5u   ; SLB_4 = !K_4
XSL5 ke sl_5 vdds 0 inv wn=2.5u wp=5u    ; SL_5 = K_5
XSB5 ko slb_5 vdds 0 inv wn=2.5u wp=5u   ; SLB_5 = !K_5
XSL6 ko sl_6 vdds 0 inv wn=2.5u wp=5u    ; SL_6 = K_6
XSB6 ke slb_6 vdds 0 inv wn=2.5u wp=5u   ; SLB_6 = !K_6
XSL7 ke sl_7 vdds 0 inv wn=2.5u wp=5u    ; SL_7 = K_7
XSB7 ko slb_7 vdds 0 inv wn=2.5u wp=5u   ; SLB_7 = !K_7
XSL8 ko sl_8 vdds 0 inv wn=2.5u wp=5u    ; SL_8 = K_8
XSB8 ke slb_8 vdds 0 inv wn=2.5u wp=5u   ; SLB_8 = !K_8
XSL9 ke sl_9 vdds 0 inv wn=2.5u wp=5u    ; SL_9 = K_9
XSB9 ko slb_9 vdds 0 inv wn=2.5u wp=5u   ; SLB_9 = !K_9
XSL10 ko sl_10 vdds 0 inv wn=2.5u wp=5u    ; SL_10 = K_10
XSB10 ke slb_10 vdds 0 inv wn=2.5u wp=5u   ; SLB_10 = !K_10
XSL11 ke sl_11 vdds 0 inv wn=2.5u wp=5u    ; SL_11 = K_11
XSB11 ko slb_11 vdds 0 inv wn=2.5u wp=5u   ; SLB_11 = !K_11
XSL12 ko sl_12 vdds 0 inv wn=2.5u wp=5u    ; SL_12 = K_12
XSB12 ke slb_12 vdds 0 inv wn=2.5u wp=5u   ; SLB_12 = !K_12
XSL13 ke sl_13 vdds 0 inv wn=2.5u wp=5u    ; SL_13 = K_13
XSB13 ko slb_13 vdds 0 inv wn=2.5u wp=5u   ; SLB_13 = !K_13
XSL14 ko sl_14 vdds 0 inv wn=2.5u wp=5u    ; SL_14 = K_14
XSB14 ke slb_14 vdds 0 inv wn=2.5u wp=5u   ; SLB_14 = !K_14
XSL15 ke sl_15 vdds 0 inv wn=2.5u wp=5u    ; SL_15 = K_15
XSB15 ko slb_15 vdds 0 inv wn=2.5u wp=5u   ; SLB_15 = !K_15

.if (trim == 1)
XREP wlm wlx bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ eval swp vref decide vddmlr vdds 0 replica
XCWD decide 0 cparasitic c=5f ; wire load (est.) DECIDE to the trim FSM
* trim phase: M and X written, then search pairs, one pair every tdt
VWE wes 0 PWL(0.0000n {0*vdd} 0.2000n {0*vdd} 0.2400n {1*vdd} 0.6500n {1*vdd} 0.6900n {0*vdd} 1.2000n {0*vdd} 1.2400n {1*vdd} 1.6500n {1*vdd} 1.6900n {0*vdd})
XBWE wes we vdds 0 buf wn=1.2u wp=2.4u   ; WE: up to eight word-line drivers' nand2 inputs
VSELm ssm 0 PWL(0 0 0.1000n 0 0.1400n {vdd} 1.0500n {vdd} 1.0900n 0)
XBSELm ssm selm vdds 0 buf
XWLm selm we wlm vdds 0 wl_driver
VSELx ssx 0 PWL(0 0 1.1000n 0 1.1400n {vdd} 2.0500n {vdd} 2.0900n 0)
XBSELx ssx selx vdds 0 buf
XWLx selx we wlx vdds 0 wl_driver
* write bit lines: sl_driver's write drivers (BL1B = !W1, BL1 = W1, BL2B = !W2, BL2 = W2) from the data
VW1_0 w1_0 0 PWL(0.0000n {1*vdd} 1.1000n {1*vdd} 1.1400n {0*vdd})
VW2_0 w2_0 0 PWL(0.0000n {0*vdd} 1.1000n {0*vdd} 1.1400n {1*vdd})
XB1B_0 w1_0 bl1b_0 vdds 0 inv wn=0.6u wp=1.2u
XB1_0 bl1b_0 bl1_0 vdds 0 inv wn=0.6u wp=1.2u
XB2B_0 w2_0 bl2b_0 vdds 0 inv wn=0.6u wp=1.2u
XB2_0 bl2b_0 bl2_0 vdds 0 inv wn=0.6u wp=1.2u
VW1_1 w1_1 0 PWL(0.0000n {0*vdd})
VW2_1 w2_1 0 PWL(0.0000n {1*vdd})
XB1B_1 w1_1 bl1b_1 vdds 0 inv wn=0.6u wp=1.2u
XB1_1 bl1b_1 bl1_1 vdds 0 inv wn=0.6u wp=1.2u
XB2B_1 w2_1 bl2b_1 vdds 0 inv wn=0.6u wp=1.2u
XB2_1 bl2b_1 bl2_1 vdds 0 inv wn=0.6u wp=1.2u
VW1_2 w1_2 0 PWL(0.0000n {1*vdd})
VW2_2 w2_2 0 PWL(0.0000n {0*vdd})
XB1B_2 w1_2 bl1b_2 vdds 0 inv wn=0.6u wp=1.2u
XB1_2 bl1b_2 bl1_2 vdds 0 inv wn=0.6u wp=1.2u
XB2B_2 w2_2 bl2b_2 vdds 0 inv wn=0.6u wp=1.2u
XB2_2 bl2b_2 bl2_2 vdds 0 inv wn=0.6u wp=1.2u
VW1_3 w1_3 0 PWL(0.0000n {0*vdd})
VW2_3 w2_3 0 PWL(0.0000n {1*vdd})
XB1B_3 w1_3 bl1b_3 vdds 0 inv wn=0.6u wp=1.2u
XB1_3 bl1b_3 bl1_3 vdds 0 inv wn=0.6u wp=1.2u
XB2B_3 w2_3 bl2b_3 vdds 0 inv wn=0.6u wp=1.2u
XB2_3 bl2b_3 bl2_3 vdds 0 inv wn=0.6u wp=1.2u
VW1_4 w1_4 0 PWL(0.0000n {1*vdd})
VW2_4 w2_4 0 PWL(0.0000n {0*vdd})
XB1B_4 w1_4 bl1b_4 vdds 0 inv wn=0.6u wp=1.2u
XB1_4 bl1b_4 bl1_4 vdds 0 inv wn=0.6u wp=1.2u
XB2B_4 w2_4 bl2b_4 vdds 0 inv wn=0.6u wp=1.2u
XB2_4 bl2b_4 bl2_4 vdds 0 inv wn=0.6u wp=1.2u
VW1_5 w1_5 0 PWL(0.0000n {0*vdd})
VW2_5 w2_5 0 PWL(0.0000n {1*vdd})
XB1B_5 w1_5 bl1b_5 vdds 0 inv wn=0.6u wp=1.2u
XB1_5 bl1b_5 bl1_5 vdds 0 inv wn=0.6u wp=1.2u
XB2B_5 w2_5 bl2b_5 vdds 0 inv wn=0.6u wp=1.2u
XB2_5 bl2b_5 bl2_5 vdds 0 inv wn=0.6u wp=1.2u
VW1_6 w1_6 0 PWL(0.0000n {1*vdd})
VW2_6 w2_6 0 PWL(0.0000n {0*vdd})
XB1B_6 w1_6 bl1b_6 vdds 0 inv wn=0.6u wp=1.2u
XB1_6 bl1b_6 bl1_6 vdds 0 inv wn=0.6u wp=1.2u
XB2B_6 w2_6 bl2b_6 vdds 0 inv wn=0.6u wp=1.2u
XB2_6 bl2b_6 bl2_6 vdds 0 inv wn=0.6u wp=1.2u
VW1_7 w1_7 0 PWL(0.0000n {0*vdd})
VW2_7 w2_7 0 PWL(0.0000n {1*vdd})
XB1B_7 w1_7 bl1b_7 vdds 0 inv wn=0.6u wp=1.2u
XB1_7 bl1b_7 bl1_7 vdds 0 inv wn=0.6u wp=1.2u
XB2B_7 w2_7 bl2b_7 vdds 0 inv wn=0.6u wp=1.2u
XB2_7 bl2b_7 bl2_7 vdds 0 inv wn=0.6u wp=1.2u
VW1_8 w1_8 0 PWL(0.0000n {1*vdd})
VW2_8 w2_8 0 PWL(0.0000n {0*vdd})
XB1B_8 w1_8 bl1b_8 vdds 0 inv wn=0.6u wp=1.2u
XB1_8 bl1b_8 bl1_8 vdds 0 inv wn=0.6u wp=1.2u
XB2B_8 w2_8 bl2b_8 vdds 0 inv wn=0.6u wp=1.2u
XB2_8 bl2b_8 bl2_8 vdds 0 inv wn=0.6u wp=1.2u
VW1_9 w1_9 0 PWL(0.0000n {0*vdd})
VW2_9 w2_9 0 PWL(0.0000n {1*vdd})
XB1B_9 w1_9 bl1b_9 vdds 0 inv wn=0.6u wp=1.2u
XB1_9 bl1b_9 bl1_9 vdds 0 inv wn=0.6u wp=1.2u
XB2B_9 w2_9 bl2b_9 vdds 0 inv wn=0.6u wp=1.2u
XB2_9 bl2b_9 bl2_9 vdds 0 inv wn=0.6u wp=1.2u
VW1_10 w1_10 0 PWL(0.0000n {1*vdd})
VW2_10 w2_10 0 PWL(0.0000n {0*vdd})
XB1B_10 w1_10 bl1b_10 vdds 0 inv wn=0.6u wp=1.2u
XB1_10 bl1b_10 bl1_10 vdds 0 inv wn=0.6u wp=1.2u
XB2B_10 w2_10 bl2b_10 vdds 0 inv wn=0.6u wp=1.2u
XB2_10 bl2b_10 bl2_10 vdds 0 inv wn=0.6u wp=1.2u
VW1_11 w1_11 0 PWL(0.0000n {0*vdd})
VW2_11 w2_11 0 PWL(0.0000n {1*vdd})
XB1B_11 w1_11 bl1b_11 vdds 0 inv wn=0.6u wp=1.2u
XB1_11 bl1b_11 bl1_11 vdds 0 inv wn=0.6u wp=1.2u
XB2B_11 w2_11 bl2b_11 vdds 0 inv wn=0.6u wp=1.2u
XB2_11 bl2b_11 bl2_11 vdds 0 inv wn=0.6u wp=1.2u
VW1_12 w1_12 0 PWL(0.0000n {1*vdd})
VW2_12 w2_12 0 PWL(0.0000n {0*vdd})
XB1B_12 w1_12 bl1b_12 vdds 0 inv wn=0.6u wp=1.2u
XB1_12 bl1b_12 bl1_12 vdds 0 inv wn=0.6u wp=1.2u
XB2B_12 w2_12 bl2b_12 vdds 0 inv wn=0.6u wp=1.2u
XB2_12 bl2b_12 bl2_12 vdds 0 inv wn=0.6u wp=1.2u
VW1_13 w1_13 0 PWL(0.0000n {0*vdd})
VW2_13 w2_13 0 PWL(0.0000n {1*vdd})
XB1B_13 w1_13 bl1b_13 vdds 0 inv wn=0.6u wp=1.2u
XB1_13 bl1b_13 bl1_13 vdds 0 inv wn=0.6u wp=1.2u
XB2B_13 w2_13 bl2b_13 vdds 0 inv wn=0.6u wp=1.2u
XB2_13 bl2b_13 bl2_13 vdds 0 inv wn=0.6u wp=1.2u
VW1_14 w1_14 0 PWL(0.0000n {1*vdd})
VW2_14 w2_14 0 PWL(0.0000n {0*vdd})
XB1B_14 w1_14 bl1b_14 vdds 0 inv wn=0.6u wp=1.2u
XB1_14 bl1b_14 bl1_14 vdds 0 inv wn=0.6u wp=1.2u
XB2B_14 w2_14 bl2b_14 vdds 0 inv wn=0.6u wp=1.2u
XB2_14 bl2b_14 bl2_14 vdds 0 inv wn=0.6u wp=1.2u
VW1_15 w1_15 0 PWL(0.0000n {0*vdd})
VW2_15 w2_15 0 PWL(0.0000n {1*vdd})
XB1B_15 w1_15 bl1b_15 vdds 0 inv wn=0.6u wp=1.2u
XB1_15 bl1b_15 bl1_15 vdds 0 inv wn=0.6u wp=1.2u
XB2B_15 w2_15 bl2b_15 vdds 0 inv wn=0.6u wp=1.2u
XB2_15 bl2b_15 bl2_15 vdds 0 inv wn=0.6u wp=1.2u
VSLE sles 0 PWL(0 0 {tt0+0*tdt+0*tcy} 0 {tt0+0*tdt+0*tcy+40p} {vdd} {tt0+0*tdt+0*tcy+thi} {vdd} {tt0+0*tdt+0*tcy+thi+40p} 0 {tt0+0*tdt+1*tcy} 0 {tt0+0*tdt+1*tcy+40p} {vdd} {tt0+0*tdt+1*tcy+thi} {vdd} {tt0+0*tdt+1*tcy+thi+40p} 0 {tt0+1*tdt+0*tcy} 0 {tt0+1*tdt+0*tcy+40p} {vdd} {tt0+1*tdt+0*tcy+thi} {vdd} {tt0+1*tdt+0*tcy+thi+40p} 0 {tt0+1*tdt+1*tcy} 0 {tt0+1*tdt+1*tcy+40p} {vdd} {tt0+1*tdt+1*tcy+thi} {vdd} {tt0+1*tdt+1*tcy+thi+40p} 0 {tt0+2*tdt+0*tcy} 0 {tt0+2*tdt+0*tcy+40p} {vdd} {tt0+2*tdt+0*tcy+thi} {vdd} {tt0+2*tdt+0*tcy+thi+40p} 0 {tt0+2*tdt+1*tcy} 0 {tt0+2*tdt+1*tcy+40p} {vdd} {tt0+2*tdt+1*tcy+thi} {vdd} {tt0+2*tdt+1*tcy+thi+40p} 0 {tt0+3*tdt+0*tcy} 0 {tt0+3*tdt+0*tcy+40p} {vdd} {tt0+3*tdt+0*tcy+thi} {vdd} {tt0+3*tdt+0*tcy+thi+40p} 0 {tt0+3*tdt+1*tcy} 0 {tt0+3*tdt+1*tcy+40p} {vdd} {tt0+3*tdt+1*tcy+thi} {vdd} {tt0+3*tdt+1*tcy+thi+40p} 0 {tt0+4*tdt+0*tcy} 0 {tt0+4*tdt+0*tcy+40p} {vdd} {tt0+4*tdt+0*tcy+thi} {vdd} {tt0+4*tdt+0*tcy+thi+40p} 0 {tt0+4*tdt+1*tcy} 0 {tt0+4*tdt+1*tcy+40p} {vdd} {tt0+4*tdt+1*tcy+thi} {vdd} {tt0+4*tdt+1*tcy+thi+40p} 0 {tt0+5*tdt+0*tcy} 0 {tt0+5*tdt+0*tcy+40p} {vdd} {tt0+5*tdt+0*tcy+thi} {vdd} {tt0+5*tdt+0*tcy+thi+40p} 0 {tt0+5*tdt+1*tcy} 0 {tt0+5*tdt+1*tcy+40p} {vdd} {tt0+5*tdt+1*tcy+thi} {vdd} {tt0+5*tdt+1*tcy+thi+40p} 0 {tt0+6*tdt+0*tcy} 0 {tt0+6*tdt+0*tcy+40p} {vdd} {tt0+6*tdt+0*tcy+thi} {vdd} {tt0+6*tdt+0*tcy+thi+40p} 0 {tt0+6*tdt+1*tcy} 0 {tt0+6*tdt+1*tcy+40p} {vdd} {tt0+6*tdt+1*tcy+thi} {vdd} {tt0+6*tdt+1*tcy+thi+40p} 0 {tt0+7*tdt+0*tcy} 0 {tt0+7*tdt+0*tcy+40p} {vdd} {tt0+7*tdt+0*tcy+thi} {vdd} {tt0+7*tdt+0*tcy+thi+40p} 0 {tt0+7*tdt+1*tcy} 0 {tt0+7*tdt+1*tcy+40p} {vdd} {tt0+7*tdt+1*tcy+thi} {vdd} {tt0+7*tdt+1*tcy+thi+40p} 0)
.else
* judged phase: M, X and the six segments start as written (the storage nodes' initial conditions,
* the data a write leaves: the trim phase writes through the drivers); word lines held low by their
* drivers, bit lines static. Then S1, S2 and S3.
XBSEL0 los sel0 vdds 0 buf
XBWE0 los we0 vdds 0 buf
XWLom sel0 we0 wlom vdds 0 wl_driver
XWLox sel0 we0 wlox vdds 0 wl_driver
XWLam sel0 we0 wlam vdds 0 wl_driver
XWLax sel0 we0 wlax vdds 0 wl_driver
XWLbm sel0 we0 wlbm vdds 0 wl_driver
XWLbx sel0 we0 wlbx vdds 0 wl_driver
XB1B_0 los bl1b_0 vdds 0 inv wn=0.6u wp=1.2u
XB1_0 bl1b_0 bl1_0 vdds 0 inv wn=0.6u wp=1.2u
XB2B_0 los bl2b_0 vdds 0 inv wn=0.6u wp=1.2u
XB2_0 bl2b_0 bl2_0 vdds 0 inv wn=0.6u wp=1.2u
XB1B_1 los bl1b_1 vdds 0 inv wn=0.6u wp=1.2u
XB1_1 bl1b_1 bl1_1 vdds 0 inv wn=0.6u wp=1.2u
XB2B_1 los bl2b_1 vdds 0 inv wn=0.6u wp=1.2u
XB2_1 bl2b_1 bl2_1 vdds 0 inv wn=0.6u wp=1.2u
XB1B_2 los bl1b_2 vdds 0 inv wn=0.6u wp=1.2u
XB1_2 bl1b_2 bl1_2 vdds 0 inv wn=0.6u wp=1.2u
XB2B_2 los bl2b_2 vdds 0 inv wn=0.6u wp=1.2u
XB2_2 bl2b_2 bl2_2 vdds 0 inv wn=0.6u wp=1.2u
XB1B_3 los bl1b_3 vdds 0 inv wn=0.6u wp=1.2u
XB1_3 bl1b_3 bl1_3 vdds 0 inv wn=0.6u wp=1.2u
XB2B_3 los bl2b_3 vdds 0 inv wn=0.6u wp=1.2u
XB2_3 bl2b_3 bl2_3 vdds 0 inv wn=0.6u wp=1.2u
XB1B_4 los bl1b_4 vdds 0 inv wn=0.6u wp=1.2u
XB1_4 bl1b_4 bl1_4 vdds 0 inv wn=0.6u wp=1.2u
XB2B_4 los bl2b_4 vdds 0 inv wn=0.6u wp=1.2u
XB2_4 bl2b_4 bl2_4 vdds 0 inv wn=0.6u wp=1.2u
XB1B_5 los bl1b_5 vdds 0 inv wn=0.6u wp=1.2u
XB1_5 bl1b_5 bl1_5 vdds 0 inv wn=0.6u wp=1.2u
XB2B_5 los bl2b_5 vdds 0 inv wn=0.6u wp=1.2u
XB2_5 bl2b_5 bl2_5 vdds 0 inv wn=0.6u wp=1.2u
XB1B_6 los bl1b_6 vdds 0 inv wn=0.6u wp=1.2u
XB1_6 bl1b_6 bl1_6 vdds 0 inv wn=0.6u wp=1.2u
XB2B_6 los bl2b_6 vdds 0 inv wn=0.6u wp=1.2u
XB2_6 bl2b_6 bl2_6 vdds 0 inv wn=0.6u wp=1.2u
XB1B_7 los bl1b_7 vdds 0 inv wn=0.6u wp=1.2u
XB1_7 bl1b_7 bl1_7 vdds 0 inv wn=0.6u wp=1.2u
XB2B_7 los bl2b_7 vdds 0 inv wn=0.6u wp=1.2u
XB2_7 bl2b_7 bl2_7 vdds 0 inv wn=0.6u wp=1.2u
XB1B_8 los bl1b_8 vdds 0 inv wn=0.6u wp=1.2u
XB1_8 bl1b_8 bl1_8 vdds 0 inv wn=0.6u wp=1.2u
XB2B_8 los bl2b_8 vdds 0 inv wn=0.6u wp=1.2u
XB2_8 bl2b_8 bl2_8 vdds 0 inv wn=0.6u wp=1.2u
XB1B_9 los bl1b_9 vdds 0 inv wn=0.6u wp=1.2u
XB1_9 bl1b_9 bl1_9 vdds 0 inv wn=0.6u wp=1.2u
XB2B_9 los bl2b_9 vdds 0 inv wn=0.6u wp=1.2u
XB2_9 bl2b_9 bl2_9 vdds 0 inv wn=0.6u wp=1.2u
XB1B_10 los bl1b_10 vdds 0 inv wn=0.6u wp=1.2u
XB1_10 bl1b_10 bl1_10 vdds 0 inv wn=0.6u wp=1.2u
XB2B_10 los bl2b_10 vdds 0 inv wn=0.6u wp=1.2u
XB2_10 bl2b_10 bl2_10 vdds 0 inv wn=0.6u wp=1.2u
XB1B_11 los bl1b_11 vdds 0 inv wn=0.6u wp=1.2u
XB1_11 bl1b_11 bl1_11 vdds 0 inv wn=0.6u wp=1.2u
XB2B_11 los bl2b_11 vdds 0 inv wn=0.6u wp=1.2u
XB2_11 bl2b_11 bl2_11 vdds 0 inv wn=0.6u wp=1.2u
XB1B_12 los bl1b_12 vdds 0 inv wn=0.6u wp=1.2u
XB1_12 bl1b_12 bl1_12 vdds 0 inv wn=0.6u wp=1.2u
XB2B_12 los bl2b_12 vdds 0 inv wn=0.6u wp=1.2u
XB2_12 bl2b_12 bl2_12 vdds 0 inv wn=0.6u wp=1.2u
XB1B_13 los bl1b_13 vdds 0 inv wn=0.6u wp=1.2u
XB1_13 bl1b_13 bl1_13 vdds 0 inv wn=0.6u wp=1.2u
XB2B_13 los bl2b_13 vdds 0 inv wn=0.6u wp=1.2u
XB2_13 bl2b_13 bl2_13 vdds 0 inv wn=0.6u wp=1.2u
XB1B_14 los bl1b_14 vdds 0 inv wn=0.6u wp=1.2u
XB1_14 bl1b_14 bl1_14 vdds 0 inv wn=0.6u wp=1.2u
XB2B_14 los bl2b_14 vdds 0 inv wn=0.6u wp=1.2u
XB2_14 bl2b_14 bl2_14 vdds 0 inv wn=0.6u wp=1.2u
XB1B_15 los bl1b_15 vdds 0 inv wn=0.6u wp=1.2u
XB1_15 bl1b_15 bl1_15 vdds 0 inv wn=0.6u wp=1.2u
XB2B_15 los bl2b_15 vdds 0 inv wn=0.6u wp=1.2u
XB2_15 bl2b_15 bl2_15 vdds 0 inv wn=0.6u wp=1.2u
.ic v(xsom.x0.d1)={1*vdd} v(xsom.x0.d1b)={0*vdd} v(xsom.x0.d2)={0*vdd} v(xsom.x0.d2b)={1*vdd} v(xsom.x1.d1)={0*vdd} v(xsom.x1.d1b)={1*vdd} v(xsom.x1.d2)={1*vdd} v(xsom.x1.d2b)={0*vdd}
.ic v(xsom.x2.d1)={1*vdd} v(xsom.x2.d1b)={0*vdd} v(xsom.x2.d2)={0*vdd} v(xsom.x2.d2b)={1*vdd} v(xsom.x3.d1)={0*vdd} v(xsom.x3.d1b)={1*vdd} v(xsom.x3.d2)={1*vdd} v(xsom.x3.d2b)={0*vdd}
.ic v(xsom.x4.d1)={1*vdd} v(xsom.x4.d1b)={0*vdd} v(xsom.x4.d2)={0*vdd} v(xsom.x4.d2b)={1*vdd} v(xsom.x5.d1)={0*vdd} v(xsom.x5.d1b)={1*vdd} v(xsom.x5.d2)={1*vdd} v(xsom.x5.d2b)={0*vdd}
.ic v(xsom.x6.d1)={1*vdd} v(xsom.x6.d1b)={0*vdd} v(xsom.x6.d2)={0*vdd} v(xsom.x6.d2b)={1*vdd} v(xsom.x7.d1)={0*vdd} v(xsom.x7.d1b)={1*vdd} v(xsom.x7.d2)={1*vdd} v(xsom.x7.d2b)={0*vdd}
.ic v(xsom.x8.d1)={1*vdd} v(xsom.x8.d1b)={0*vdd} v(xsom.x8.d2)={0*vdd} v(xsom.x8.d2b)={1*vdd} v(xsom.x9.d1)={0*vdd} v(xsom.x9.d1b)={1*vdd} v(xsom.x9.d2)={1*vdd} v(xsom.x9.d2b)={0*vdd}
.ic v(xsom.x10.d1)={1*vdd} v(xsom.x10.d1b)={0*vdd} v(xsom.x10.d2)={0*vdd} v(xsom.x10.d2b)={1*vdd} v(xsom.x11.d1)={0*vdd} v(xsom.x11.d1b)={1*vdd} v(xsom.x11.d2)={1*vdd} v(xsom.x11.d2b)={0*vdd}
.ic v(xsom.x12.d1)={1*vdd} v(xsom.x12.d1b)={0*vdd} v(xsom.x12.d2)={0*vdd} v(xsom.x12.d2b)={1*vdd} v(xsom.x13.d1)={0*vdd} v(xsom.x13.d1b)={1*vdd} v(xsom.x13.d2)={1*vdd} v(xsom.x13.d2b)={0*vdd}
.ic v(xsom.x14.d1)={1*vdd} v(xsom.x14.d1b)={0*vdd} v(xsom.x14.d2)={0*vdd} v(xsom.x14.d2b)={1*vdd} v(xsom.x15.d1)={0*vdd} v(xsom.x15.d1b)={1*vdd} v(xsom.x15.d2)={1*vdd} v(xsom.x15.d2b)={0*vdd}
.ic v(xsox.x0.d1)={0*vdd} v(xsox.x0.d1b)={1*vdd} v(xsox.x0.d2)={1*vdd} v(xsox.x0.d2b)={0*vdd} v(xsox.x1.d1)={0*vdd} v(xsox.x1.d1b)={1*vdd} v(xsox.x1.d2)={1*vdd} v(xsox.x1.d2b)={0*vdd}
.ic v(xsox.x2.d1)={1*vdd} v(xsox.x2.d1b)={0*vdd} v(xsox.x2.d2)={0*vdd} v(xsox.x2.d2b)={1*vdd} v(xsox.x3.d1)={0*vdd} v(xsox.x3.d1b)={1*vdd} v(xsox.x3.d2)={1*vdd} v(xsox.x3.d2b)={0*vdd}
.ic v(xsox.x4.d1)={1*vdd} v(xsox.x4.d1b)={0*vdd} v(xsox.x4.d2)={0*vdd} v(xsox.x4.d2b)={1*vdd} v(xsox.x5.d1)={0*vdd} v(xsox.x5.d1b)={1*vdd} v(xsox.x5.d2)={1*vdd} v(xsox.x5.d2b)={0*vdd}
.ic v(xsox.x6.d1)={1*vdd} v(xsox.x6.d1b)={0*vdd} v(xsox.x6.d2)={0*vdd} v(xsox.x6.d2b)={1*vdd} v(xsox.x7.d1)={0*vdd} v(xsox.x7.d1b)={1*vdd} v(xsox.x7.d2)={1*vdd} v(xsox.x7.d2b)={0*vdd}
.ic v(xsox.x8.d1)={1*vdd} v(xsox.x8.d1b)={0*vdd} v(xsox.x8.d2)={0*vdd} v(xsox.x8.d2b)={1*vdd} v(xsox.x9.d1)={0*vdd} v(xsox.x9.d1b)={1*vdd} v(xsox.x9.d2)={1*vdd} v(xsox.x9.d2b)={0*vdd}
.ic v(xsox.x10.d1)={1*vdd} v(xsox.x10.d1b)={0*vdd} v(xsox.x10.d2)={0*vdd} v(xsox.x10.d2b)={1*vdd} v(xsox.x11.d1)={0*vdd} v(xsox.x11.d1b)={1*vdd} v(xsox.x11.d2)={1*vdd} v(xsox.x11.d2b)={0*vdd}
.ic v(xsox.x12.d1)={1*vdd} v(xsox.x12.d1b)={0*vdd} v(xsox.x12.d2)={0*vdd} v(xsox.x12.d2b)={1*vdd} v(xsox.x13.d1)={0*vdd} v(xsox.x13.d1b)={1*vdd} v(xsox.x13.d2)={1*vdd} v(xsox.x13.d2b)={0*vdd}
.ic v(xsox.x14.d1)={1*vdd} v(xsox.x14.d1b)={0*vdd} v(xsox.x14.d2)={0*vdd} v(xsox.x14.d2b)={1*vdd} v(xsox.x15.d1)={0*vdd} v(xsox.x15.d1b)={1*vdd} v(xsox.x15.d2)={1*vdd} v(xsox.x15.d2b)={0*vdd}
.ic v(xsam.x0.d1)={1*vdd} v(xsam.x0.d1b)={0*vdd} v(xsam.x0.d2)={0*vdd} v(xsam.x0.d2b)={1*vdd} v(xsam.x1.d1)={0*vdd} v(xsam.x1.d1b)={1*vdd} v(xsam.x1.d2)={1*vdd} v(xsam.x1.d2b)={0*vdd}
.ic v(xsam.x2.d1)={1*vdd} v(xsam.x2.d1b)={0*vdd} v(xsam.x2.d2)={0*vdd} v(xsam.x2.d2b)={1*vdd} v(xsam.x3.d1)={0*vdd} v(xsam.x3.d1b)={1*vdd} v(xsam.x3.d2)={0*vdd} v(xsam.x3.d2b)={1*vdd}
.ic v(xsam.x4.d1)={0*vdd} v(xsam.x4.d1b)={1*vdd} v(xsam.x4.d2)={0*vdd} v(xsam.x4.d2b)={1*vdd} v(xsam.x5.d1)={0*vdd} v(xsam.x5.d1b)={1*vdd} v(xsam.x5.d2)={0*vdd} v(xsam.x5.d2b)={1*vdd}
.ic v(xsam.x6.d1)={1*vdd} v(xsam.x6.d1b)={0*vdd} v(xsam.x6.d2)={0*vdd} v(xsam.x6.d2b)={1*vdd} v(xsam.x7.d1)={0*vdd} v(xsam.x7.d1b)={1*vdd} v(xsam.x7.d2)={1*vdd} v(xsam.x7.d2b)={0*vdd}
.ic v(xsam.x8.d1)={1*vdd} v(xsam.x8.d1b)={0*vdd} v(xsam.x8.d2)={0*vdd} v(xsam.x8.d2b)={1*vdd} v(xsam.x9.d1)={0*vdd} v(xsam.x9.d1b)={1*vdd} v(xsam.x9.d2)={1*vdd} v(xsam.x9.d2b)={0*vdd}
.ic v(xsam.x10.d1)={1*vdd} v(xsam.x10.d1b)={0*vdd} v(xsam.x10.d2)={0*vdd} v(xsam.x10.d2b)={1*vdd} v(xsam.x11.d1)={0*vdd} v(xsam.x11.d1b)={1*vdd} v(xsam.x11.d2)={1*vdd} v(xsam.x11.d2b)={0*vdd}
.ic v(xsam.x12.d1)={1*vdd} v(xsam.x12.d1b)={0*vdd} v(xsam.x12.d2)={0*vdd} v(xsam.x12.d2b)={1*vdd} v(xsam.x13.d1)={0*vdd} v(xsam.x13.d1b)={1*vdd} v(xsam.x13.d2)={1*vdd} v(xsam.x13.d2b)={0*vdd}
.ic v(xsam.x14.d1)={1*vdd} v(xsam.x14.d1b)={0*vdd} v(xsam.x14.d2)={0*vdd} v(xsam.x14.d2b)={1*vdd} v(xsam.x15.d1)={0*vdd} v(xsam.x15.d1b)={1*vdd} v(xsam.x15.d2)={1*vdd} v(xsam.x15.d2b)={0*vdd}
.ic v(xsax.x0.d1)={0*vdd} v(xsax.x0.d1b)={1*vdd} v(xsax.x0.d2)={1*vdd} v(xsax.x0.d2b)={0*vdd} v(xsax.x1.d1)={0*vdd} v(xsax.x1.d1b)={1*vdd} v(xsax.x1.d2)={1*vdd} v(xsax.x1.d2b)={0*vdd}
.ic v(xsax.x2.d1)={1*vdd} v(xsax.x2.d1b)={0*vdd} v(xsax.x2.d2)={0*vdd} v(xsax.x2.d2b)={1*vdd} v(xsax.x3.d1)={0*vdd} v(xsax.x3.d1b)={1*vdd} v(xsax.x3.d2)={0*vdd} v(xsax.x3.d2b)={1*vdd}
.ic v(xsax.x4.d1)={0*vdd} v(xsax.x4.d1b)={1*vdd} v(xsax.x4.d2)={0*vdd} v(xsax.x4.d2b)={1*vdd} v(xsax.x5.d1)={0*vdd} v(xsax.x5.d1b)={1*vdd} v(xsax.x5.d2)={0*vdd} v(xsax.x5.d2b)={1*vdd}
.ic v(xsax.x6.d1)={1*vdd} v(xsax.x6.d1b)={0*vdd} v(xsax.x6.d2)={0*vdd} v(xsax.x6.d2b)={1*vdd} v(xsax.x7.d1)={0*vdd} v(xsax.x7.d1b)={1*vdd} v(xsax.x7.d2)={1*vdd} v(xsax.x7.d2b)={0*vdd}
.ic v(xsax.x8.d1)={1*vdd} v(xsax.x8.d1b)={0*vdd} v(xsax.x8.d2)={0*vdd} v(xsax.x8.d2b)={1*vdd} v(xsax.x9.d1)={0*vdd} v(xsax.x9.d1b)={1*vdd} v(xsax.x9.d2)={1*vdd} v(xsax.x9.d2b)={0*vdd}
.ic v(xsax.x10.d1)={1*vdd} v(xsax.x10.d1b)={0*vdd} v(xsax.x10.d2)={0*vdd} v(xsax.x10.d2b)={1*vdd} v(xsax.x11.d1)={0*vdd} v(xsax.x11.d1b)={1*vdd} v(xsax.x11.d2)={1*vdd} v(xsax.x11.d2b)={0*vdd}
.ic v(xsax.x12.d1)={1*vdd} v(xsax.x12.d1b)={0*vdd} v(xsax.x12.d2)={0*vdd} v(xsax.x12.d2b)={1*vdd} v(xsax.x13.d1)={0*vdd} v(xsax.x13.d1b)={1*vdd} v(xsax.x13.d2)={1*vdd} v(xsax.x13.d2b)={0*vdd}
.ic v(xsax.x14.d1)={1*vdd} v(xsax.x14.d1b)={0*vdd} v(xsax.x14.d2)={0*vdd} v(xsax.x14.d2b)={1*vdd} v(xsax.x15.d1)={0*vdd} v(xsax.x15.d1b)={1*vdd} v(xsax.x15.d2)={1*vdd} v(xsax.x15.d2b)={0*vdd}
.ic v(xsbm.x0.d1)={1*vdd} v(xsbm.x0.d1b)={0*vdd} v(xsbm.x0.d2)={0*vdd} v(xsbm.x0.d2b)={1*vdd} v(xsbm.x1.d1)={0*vdd} v(xsbm.x1.d1b)={1*vdd} v(xsbm.x1.d2)={1*vdd} v(xsbm.x1.d2b)={0*vdd}
.ic v(xsbm.x2.d1)={1*vdd} v(xsbm.x2.d1b)={0*vdd} v(xsbm.x2.d2)={0*vdd} v(xsbm.x2.d2b)={1*vdd} v(xsbm.x3.d1)={0*vdd} v(xsbm.x3.d1b)={1*vdd} v(xsbm.x3.d2)={1*vdd} v(xsbm.x3.d2b)={0*vdd}
.ic v(xsbm.x4.d1)={1*vdd} v(xsbm.x4.d1b)={0*vdd} v(xsbm.x4.d2)={0*vdd} v(xsbm.x4.d2b)={1*vdd} v(xsbm.x5.d1)={0*vdd} v(xsbm.x5.d1b)={1*vdd} v(xsbm.x5.d2)={1*vdd} v(xsbm.x5.d2b)={0*vdd}
.ic v(xsbm.x6.d1)={1*vdd} v(xsbm.x6.d1b)={0*vdd} v(xsbm.x6.d2)={0*vdd} v(xsbm.x6.d2b)={1*vdd} v(xsbm.x7.d1)={0*vdd} v(xsbm.x7.d1b)={1*vdd} v(xsbm.x7.d2)={1*vdd} v(xsbm.x7.d2b)={0*vdd}
.ic v(xsbm.x8.d1)={1*vdd} v(xsbm.x8.d1b)={0*vdd} v(xsbm.x8.d2)={0*vdd} v(xsbm.x8.d2b)={1*vdd} v(xsbm.x9.d1)={0*vdd} v(xsbm.x9.d1b)={1*vdd} v(xsbm.x9.d2)={1*vdd} v(xsbm.x9.d2b)={0*vdd}
.ic v(xsbm.x10.d1)={1*vdd} v(xsbm.x10.d1b)={0*vdd} v(xsbm.x10.d2)={0*vdd} v(xsbm.x10.d2b)={1*vdd} v(xsbm.x11.d1)={0*vdd} v(xsbm.x11.d1b)={1*vdd} v(xsbm.x11.d2)={0*vdd} v(xsbm.x11.d2b)={1*vdd}
.ic v(xsbm.x12.d1)={0*vdd} v(xsbm.x12.d1b)={1*vdd} v(xsbm.x12.d2)={0*vdd} v(xsbm.x12.d2b)={1*vdd} v(xsbm.x13.d1)={0*vdd} v(xsbm.x13.d1b)={1*vdd} v(xsbm.x13.d2)={0*vdd} v(xsbm.x13.d2b)={1*vdd}
.ic v(xsbm.x14.d1)={0*vdd} v(xsbm.x14.d1b)={1*vdd} v(xsbm.x14.d2)={0*vdd} v(xsbm.x14.d2b)={1*vdd} v(xsbm.x15.d1)={0*vdd} v(xsbm.x15.d1b)={1*vdd} v(xsbm.x15.d2)={0*vdd} v(xsbm.x15.d2b)={1*vdd}
.ic v(xsbx.x0.d1)={0*vdd} v(xsbx.x0.d1b)={1*vdd} v(xsbx.x0.d2)={1*vdd} v(xsbx.x0.d2b)={0*vdd} v(xsbx.x1.d1)={0*vdd} v(xsbx.x1.d1b)={1*vdd} v(xsbx.x1.d2)={1*vdd} v(xsbx.x1.d2b)={0*vdd}
.ic v(xsbx.x2.d1)={1*vdd} v(xsbx.x2.d1b)={0*vdd} v(xsbx.x2.d2)={0*vdd} v(xsbx.x2.d2b)={1*vdd} v(xsbx.x3.d1)={0*vdd} v(xsbx.x3.d1b)={1*vdd} v(xsbx.x3.d2)={1*vdd} v(xsbx.x3.d2b)={0*vdd}
.ic v(xsbx.x4.d1)={1*vdd} v(xsbx.x4.d1b)={0*vdd} v(xsbx.x4.d2)={0*vdd} v(xsbx.x4.d2b)={1*vdd} v(xsbx.x5.d1)={0*vdd} v(xsbx.x5.d1b)={1*vdd} v(xsbx.x5.d2)={1*vdd} v(xsbx.x5.d2b)={0*vdd}
.ic v(xsbx.x6.d1)={1*vdd} v(xsbx.x6.d1b)={0*vdd} v(xsbx.x6.d2)={0*vdd} v(xsbx.x6.d2b)={1*vdd} v(xsbx.x7.d1)={0*vdd} v(xsbx.x7.d1b)={1*vdd} v(xsbx.x7.d2)={1*vdd} v(xsbx.x7.d2b)={0*vdd}
.ic v(xsbx.x8.d1)={1*vdd} v(xsbx.x8.d1b)={0*vdd} v(xsbx.x8.d2)={0*vdd} v(xsbx.x8.d2b)={1*vdd} v(xsbx.x9.d1)={0*vdd} v(xsbx.x9.d1b)={1*vdd} v(xsbx.x9.d2)={1*vdd} v(xsbx.x9.d2b)={0*vdd}
.ic v(xsbx.x10.d1)={1*vdd} v(xsbx.x10.d1b)={0*vdd} v(xsbx.x10.d2)={0*vdd} v(xsbx.x10.d2b)={1*vdd} v(xsbx.x11.d1)={0*vdd} v(xsbx.x11.d1b)={1*vdd} v(xsbx.x11.d2)={0*vdd} v(xsbx.x11.d2b)={1*vdd}
.ic v(xsbx.x12.d1)={0*vdd} v(xsbx.x12.d1b)={1*vdd} v(xsbx.x12.d2)={0*vdd} v(xsbx.x12.d2b)={1*vdd} v(xsbx.x13.d1)={0*vdd} v(xsbx.x13.d1b)={1*vdd} v(xsbx.x13.d2)={0*vdd} v(xsbx.x13.d2b)={1*vdd}
.ic v(xsbx.x14.d1)={0*vdd} v(xsbx.x14.d1b)={1*vdd} v(xsbx.x14.d2)={0*vdd} v(xsbx.x14.d2b)={1*vdd} v(xsbx.x15.d1)={0*vdd} v(xsbx.x15.d1b)={1*vdd} v(xsbx.x15.d2)={0*vdd} v(xsbx.x15.d2b)={1*vdd}
VSLE sles 0 PWL(0 0 {ts1} 0 {ts1+40p} {vdd} {ts1+thi} {vdd} {ts1+thi+40p} 0 {ts1+tcy} 0 {ts1+tcy+40p} {vdd} {ts1+tcy+thi} {vdd} {ts1+tcy+thi+40p} 0)
XCWLom wlom 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XGNom eval vdds enbom vdds 0 nand2 wn=1.2u wp=1.2u   ; copy of the word's B2 enable gate (word XGB2), B1's MATCH held high
XGDom enbom enom vdds 0 inv wn=1.5u wp=3u        ; as word XGB2D: one segment's EN_IN
XSom wlom bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ enom vref vrefhom 0 mlbom saeom saeom matom misom vddml vdds 0 segment
XLMom matom lmom vdds 0 inv wn=1.2u wp=2.4u   ; load: the next segment's enable gate
XLXom misom lxom vdds 0 inv wn=1.0u wp=2.0u   ; load: the NOR5 input
XCWMom matom 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XCWXom misom 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
XCWLox wlox 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XGNox eval vdds enbox vdds 0 nand2 wn=1.2u wp=1.2u   ; copy of the word's B2 enable gate (word XGB2), B1's MATCH held high
XGDox enbox enox vdds 0 inv wn=1.5u wp=3u        ; as word XGB2D: one segment's EN_IN
XSox wlox bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ enox vref vrefhox 0 mlbox saeox saeox matox misox vddml vdds 0 segment
XLMox matox lmox vdds 0 inv wn=1.2u wp=2.4u   ; load: the next segment's enable gate
XLXox misox lxox vdds 0 inv wn=1.0u wp=2.0u   ; load: the NOR5 input
XCWMox matox 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XCWXox misox 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
XCWLam wlam 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XGNam eval vdds enbam vdds 0 nand2 wn=1.2u wp=1.2u   ; copy of the word's B2 enable gate (word XGB2), B1's MATCH held high
XGDam enbam enam vdds 0 inv wn=1.5u wp=3u        ; as word XGB2D: one segment's EN_IN
XSam wlam bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ enam vref vrefham 0 mlbam saeam saeam matam misam vddml vdds 0 segment
XLMam matam lmam vdds 0 inv wn=1.2u wp=2.4u   ; load: the next segment's enable gate
XLXam misam lxam vdds 0 inv wn=1.0u wp=2.0u   ; load: the NOR5 input
XCWMam matam 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XCWXam misam 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
XCWLax wlax 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XGNax eval vdds enbax vdds 0 nand2 wn=1.2u wp=1.2u   ; copy of the word's B2 enable gate (word XGB2), B1's MATCH held high
XGDax enbax enax vdds 0 inv wn=1.5u wp=3u        ; as word XGB2D: one segment's EN_IN
XSax wlax bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ enax vref vrefhax 0 mlbax saeax saeax matax misax vddml vdds 0 segment
XLMax matax lmax vdds 0 inv wn=1.2u wp=2.4u   ; load: the next segment's enable gate
XLXax misax lxax vdds 0 inv wn=1.0u wp=2.0u   ; load: the NOR5 input
XCWMax matax 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XCWXax misax 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
XCWLbm wlbm 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XGNbm eval vdds enbbm vdds 0 nand2 wn=1.2u wp=1.2u   ; copy of the word's B2 enable gate (word XGB2), B1's MATCH held high
XGDbm enbbm enbm vdds 0 inv wn=1.5u wp=3u        ; as word XGB2D: one segment's EN_IN
XSbm wlbm bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ enbm vref vrefhbm 0 mlbbm saebm saebm matbm misbm vddml vdds 0 segment
XLMbm matbm lmbm vdds 0 inv wn=1.2u wp=2.4u   ; load: the next segment's enable gate
XLXbm misbm lxbm vdds 0 inv wn=1.0u wp=2.0u   ; load: the NOR5 input
XCWMbm matbm 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XCWXbm misbm 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
XCWLbx wlbx 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XGNbx eval vdds enbbx vdds 0 nand2 wn=1.2u wp=1.2u   ; copy of the word's B2 enable gate (word XGB2), B1's MATCH held high
XGDbx enbbx enbx vdds 0 inv wn=1.5u wp=3u        ; as word XGB2D: one segment's EN_IN
XSbx wlbx bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ enbx vref vrefhbx 0 mlbbx saebx saebx matbx misbx vddml vdds 0 segment
XLMbx matbx lmbx vdds 0 inv wn=1.2u wp=2.4u   ; load: the next segment's enable gate
XLXbx misbx lxbx vdds 0 inv wn=1.0u wp=2.0u   ; load: the NOR5 input
XCWMbx matbx 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XCWXbx misbx 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
.endif

.control
set num_threads=1
set noprogress
let tt0 = 11e-9
let tcy = 2.5e-9
let tdt = 17.5e-9
let trim_e0 = tt0 - 4*tcy
let trim_dt = tdt
* the trim transient runs on past the last search's comparator reset
let trim_stop = trim_e0 + 8*tdt + 1e-9
shell iverilog -g2012 -s trim_fsm_cosim -o trim_fsm.vvp $ROOT/rtl/trim_fsm.sv $ROOT/benches/trim_fsm_cosim.sv
save v(decide) v(vdds) v(c3s) v(c2s) v(c1s) v(c0s) v(tdone) v(tflag) v(xrep.mlb_m) v(xrep.mlb_x) v(xrep.avg) v(xrep.clk) v(xrep.cp) v(xrep.cn) v(xrep.up) v(xrep.dn)
* max step 500p: between searches only VREF settles (200p took 12 points a cycle of SLE low)
tran 10p $&trim_stop 0 500p
let trim_supply = v(vdds)
.include benches/trim_read.inc
rusage time
* the replica in the last step's read search (back-to-back): frozen levels just before the join,
* and its decision against the comparator's reset
let tlast = tt0 + 7*tdt + tcy
let vddt = vecmax(v(vdds))
let halft = 0.5*vddt
meas tran tavg when v(xrep.avg)=$&halft rise=1 td=$&tlast
meas tran rm find v(xrep.mlb_m) at=$&tavg
meas tran rx find v(xrep.mlb_x) at=$&tavg
meas tran rh find v(xrep.cn) at=$&tavg
meas tran tck when v(xrep.clk)=$&halft rise=1 td=$&tlast
meas tran rcp find v(xrep.cp) at=$&tck
meas tran rcn find v(xrep.cn) at=$&tck
let updn = v(xrep.up) + v(xrep.dn)
let tlast5 = tlast + 0.5e-9
meas tran tdec when updn=$&halft rise=1 td=$&tlast5
* the comparator clock's fall after its rise in that search (the decision may land on it)
meas tran tckf when v(xrep.clk)=$&halft fall=1 td=$&tck
let rep_match_mv = 1000*rm
let rep_miss_mv = 1000*rx
let rep_held_mv = 1000*rh
let rep_cp_mv = 1000*rcp
let rep_cn_mv = 1000*rcn
let rep_decide_ns = 1e9*(tdec - tlast)
let rep_decide_margin_ps = 1e12*(tckf - tdec)
echo "rep_match_mv = $&rep_match_mv"
echo "rep_miss_mv = $&rep_miss_mv"
echo "rep_held_mv = $&rep_held_mv"
echo "rep_cp_mv = $&rep_cp_mv"
echo "rep_cn_mv = $&rep_cn_mv"
echo "rep_decide_ns = $&rep_decide_ns"
echo "rep_decide_margin_ps = $&rep_decide_margin_ps"
set rep_m = "$&rep_match_mv"
set rep_x = "$&rep_miss_mv"
alterparam code = $&code
alterparam trim = 0
destroy all
reset
let ts1 = 1.5e-9
let ts2 = ts1 + tcy
save v(vdds) v(vref) v(sle)
save v(mlbom) v(saeom) v(vrefhom) v(mlbox) v(saeox) v(vrefhox)
save v(mlbam) v(saeam) v(vrefham) v(mlbax) v(saeax) v(vrefhax)
save v(mlbbm) v(saebm) v(vrefhbm) v(mlbbx) v(saebx) v(vrefhbx)
save v(matom) v(misom) v(matox) v(misox) v(matam) v(misam) v(matax) v(misax)
save v(matbm) v(misbm) v(matbx) v(misbx)
let tstop = ts2 + tcy
tran 10p $&tstop 0 500p
meas tran vddv find v(vdds) at=1n
let half = 0.5*vddv
let ref_error_mv = 0
* R7: each latch's decision as the word's capture flop takes it, MATCH and MISS just before the
* SLE fall of its search (a latch whose MATCH and MISS agree is wrong), and its input's margin at
* SAE on the right side of the held reference (match: ML_b - VREFH, miss: VREFH - ML_b)
let tf1 = -1
let tf2 = -1
meas tran tf1 when v(sle)=$&half fall=1 td=$&ts1
meas tran tf2 when v(sle)=$&half fall=1 td=$&ts2
if tf1 < ts1
  echo "Error: no SLE fall after S1"
  quit 1
end
if tf2 < ts2
  echo "Error: no SLE fall after S2"
  quit 1
end
let tr_ts1 = tf1 - 50e-12
let tr_ts2 = tf2 - 50e-12
let decision_errors = 0
let decision_margin_mv = 1e3
* each pattern's pair at its own SAE 50% rise
* own: pattern own, back-to-back (S2)
let tm = -1
let tx = -1
meas tran tm when v(saeom)=$&half rise=1 td=$&ts2
meas tran tx when v(saeox)=$&half rise=1 td=$&ts2
if tm < ts2
  echo "Error: no SAE rise in own (match)"
  quit 1
end
if tx < ts2
  echo "Error: no SAE rise in own (miss)"
  quit 1
end
meas tran vm find v(mlbom) at=$&tm
meas tran vx find v(mlbox) at=$&tx
meas tran hm find v(vrefhom) at=$&tm
meas tran hx find v(vrefhox) at=$&tx
let e_own = 1000*abs(0.5*(hm + hx) - 0.5*(vm + vx))
let m_own = 1000*vm
let x_own = 1000*vx
let h_own = 500*(hm + hx)
echo "ref_error_own_mv = $&e_own"
echo "ml_match_own_mv = $&m_own"
echo "ml_miss_own_mv = $&x_own"
echo "vrefh_own_mv = $&h_own"
if e_own > ref_error_mv
  let ref_error_mv = e_own
end
meas tran dmm find v(matom) at=$&tr_ts2
meas tran dmx find v(misom) at=$&tr_ts2
meas tran dxm find v(matox) at=$&tr_ts2
meas tran dxx find v(misox) at=$&tr_ts2
let hm_ = dmm gt half
let sm_ = dmx gt half
let hx_ = dxm gt half
let sx_ = dxx gt half
let wm_ = 1 - hm_*(1 - sm_)
let wx_ = 1 - sx_*(1 - hx_)
let decision_errors = decision_errors + wm_ + wx_
let gm_ = 1000*(vm - hm)
let gx_ = 1000*(hx - vx)
echo "decision own match: MATCH $&hm_ MISS $&sm_, margin $&gm_ mV, wrong $&wm_"
echo "decision own miss: MATCH $&hx_ MISS $&sx_, margin $&gx_ mV, wrong $&wx_"
if gm_ < decision_margin_mv
  let decision_margin_mv = gm_
end
if gx_ < decision_margin_mv
  let decision_margin_mv = gx_
end
let t_o = tm
* own_idle: pattern own, after the idle (S1)
let tm = -1
let tx = -1
meas tran tm when v(saeom)=$&half rise=1 td=$&ts1
meas tran tx when v(saeox)=$&half rise=1 td=$&ts1
if tm < ts1
  echo "Error: no SAE rise in own_idle (match)"
  quit 1
end
if tx < ts1
  echo "Error: no SAE rise in own_idle (miss)"
  quit 1
end
meas tran vm find v(mlbom) at=$&tm
meas tran vx find v(mlbox) at=$&tx
meas tran hm find v(vrefhom) at=$&tm
meas tran hx find v(vrefhox) at=$&tx
let e_own_idle = 1000*abs(0.5*(hm + hx) - 0.5*(vm + vx))
let m_own_idle = 1000*vm
let x_own_idle = 1000*vx
let h_own_idle = 500*(hm + hx)
echo "ref_error_own_idle_mv = $&e_own_idle"
echo "ml_match_own_idle_mv = $&m_own_idle"
echo "ml_miss_own_idle_mv = $&x_own_idle"
echo "vrefh_own_idle_mv = $&h_own_idle"
if e_own_idle > ref_error_mv
  let ref_error_mv = e_own_idle
end
meas tran dmm find v(matom) at=$&tr_ts1
meas tran dmx find v(misom) at=$&tr_ts1
meas tran dxm find v(matox) at=$&tr_ts1
meas tran dxx find v(misox) at=$&tr_ts1
let hm_ = dmm gt half
let sm_ = dmx gt half
let hx_ = dxm gt half
let sx_ = dxx gt half
let wm_ = 1 - hm_*(1 - sm_)
let wx_ = 1 - sx_*(1 - hx_)
let decision_errors = decision_errors + wm_ + wx_
let gm_ = 1000*(vm - hm)
let gx_ = 1000*(hx - vx)
echo "decision own_idle match: MATCH $&hm_ MISS $&sm_, margin $&gm_ mV, wrong $&wm_"
echo "decision own_idle miss: MATCH $&hx_ MISS $&sx_, margin $&gx_ mV, wrong $&wx_"
if gm_ < decision_margin_mv
  let decision_margin_mv = gm_
end
if gx_ < decision_margin_mv
  let decision_margin_mv = gx_
end
* dc_a: pattern dc_a, back-to-back (S2)
let tm = -1
let tx = -1
meas tran tm when v(saeam)=$&half rise=1 td=$&ts2
meas tran tx when v(saeax)=$&half rise=1 td=$&ts2
if tm < ts2
  echo "Error: no SAE rise in dc_a (match)"
  quit 1
end
if tx < ts2
  echo "Error: no SAE rise in dc_a (miss)"
  quit 1
end
meas tran vm find v(mlbam) at=$&tm
meas tran vx find v(mlbax) at=$&tx
meas tran hm find v(vrefham) at=$&tm
meas tran hx find v(vrefhax) at=$&tx
let e_dc_a = 1000*abs(0.5*(hm + hx) - 0.5*(vm + vx))
let m_dc_a = 1000*vm
let x_dc_a = 1000*vx
let h_dc_a = 500*(hm + hx)
echo "ref_error_dc_a_mv = $&e_dc_a"
echo "ml_match_dc_a_mv = $&m_dc_a"
echo "ml_miss_dc_a_mv = $&x_dc_a"
echo "vrefh_dc_a_mv = $&h_dc_a"
if e_dc_a > ref_error_mv
  let ref_error_mv = e_dc_a
end
meas tran dmm find v(matam) at=$&tr_ts2
meas tran dmx find v(misam) at=$&tr_ts2
meas tran dxm find v(matax) at=$&tr_ts2
meas tran dxx find v(misax) at=$&tr_ts2
let hm_ = dmm gt half
let sm_ = dmx gt half
let hx_ = dxm gt half
let sx_ = dxx gt half
let wm_ = 1 - hm_*(1 - sm_)
let wx_ = 1 - sx_*(1 - hx_)
let decision_errors = decision_errors + wm_ + wx_
let gm_ = 1000*(vm - hm)
let gx_ = 1000*(hx - vx)
echo "decision dc_a match: MATCH $&hm_ MISS $&sm_, margin $&gm_ mV, wrong $&wm_"
echo "decision dc_a miss: MATCH $&hx_ MISS $&sx_, margin $&gx_ mV, wrong $&wx_"
if gm_ < decision_margin_mv
  let decision_margin_mv = gm_
end
if gx_ < decision_margin_mv
  let decision_margin_mv = gx_
end
* dc_a_idle: pattern dc_a, after the idle (S1)
let tm = -1
let tx = -1
meas tran tm when v(saeam)=$&half rise=1 td=$&ts1
meas tran tx when v(saeax)=$&half rise=1 td=$&ts1
if tm < ts1
  echo "Error: no SAE rise in dc_a_idle (match)"
  quit 1
end
if tx < ts1
  echo "Error: no SAE rise in dc_a_idle (miss)"
  quit 1
end
meas tran vm find v(mlbam) at=$&tm
meas tran vx find v(mlbax) at=$&tx
meas tran hm find v(vrefham) at=$&tm
meas tran hx find v(vrefhax) at=$&tx
let e_dc_a_idle = 1000*abs(0.5*(hm + hx) - 0.5*(vm + vx))
let m_dc_a_idle = 1000*vm
let x_dc_a_idle = 1000*vx
let h_dc_a_idle = 500*(hm + hx)
echo "ref_error_dc_a_idle_mv = $&e_dc_a_idle"
echo "ml_match_dc_a_idle_mv = $&m_dc_a_idle"
echo "ml_miss_dc_a_idle_mv = $&x_dc_a_idle"
echo "vrefh_dc_a_idle_mv = $&h_dc_a_idle"
if e_dc_a_idle > ref_error_mv
  let ref_error_mv = e_dc_a_idle
end
meas tran dmm find v(matam) at=$&tr_ts1
meas tran dmx find v(misam) at=$&tr_ts1
meas tran dxm find v(matax) at=$&tr_ts1
meas tran dxx find v(misax) at=$&tr_ts1
let hm_ = dmm gt half
let sm_ = dmx gt half
let hx_ = dxm gt half
let sx_ = dxx gt half
let wm_ = 1 - hm_*(1 - sm_)
let wx_ = 1 - sx_*(1 - hx_)
let decision_errors = decision_errors + wm_ + wx_
let gm_ = 1000*(vm - hm)
let gx_ = 1000*(hx - vx)
echo "decision dc_a_idle match: MATCH $&hm_ MISS $&sm_, margin $&gm_ mV, wrong $&wm_"
echo "decision dc_a_idle miss: MATCH $&hx_ MISS $&sx_, margin $&gx_ mV, wrong $&wx_"
if gm_ < decision_margin_mv
  let decision_margin_mv = gm_
end
if gx_ < decision_margin_mv
  let decision_margin_mv = gx_
end
* dc_b: pattern dc_b, back-to-back (S2)
let tm = -1
let tx = -1
meas tran tm when v(saebm)=$&half rise=1 td=$&ts2
meas tran tx when v(saebx)=$&half rise=1 td=$&ts2
if tm < ts2
  echo "Error: no SAE rise in dc_b (match)"
  quit 1
end
if tx < ts2
  echo "Error: no SAE rise in dc_b (miss)"
  quit 1
end
meas tran vm find v(mlbbm) at=$&tm
meas tran vx find v(mlbbx) at=$&tx
meas tran hm find v(vrefhbm) at=$&tm
meas tran hx find v(vrefhbx) at=$&tx
let e_dc_b = 1000*abs(0.5*(hm + hx) - 0.5*(vm + vx))
let m_dc_b = 1000*vm
let x_dc_b = 1000*vx
let h_dc_b = 500*(hm + hx)
echo "ref_error_dc_b_mv = $&e_dc_b"
echo "ml_match_dc_b_mv = $&m_dc_b"
echo "ml_miss_dc_b_mv = $&x_dc_b"
echo "vrefh_dc_b_mv = $&h_dc_b"
if e_dc_b > ref_error_mv
  let ref_error_mv = e_dc_b
end
meas tran dmm find v(matbm) at=$&tr_ts2
meas tran dmx find v(misbm) at=$&tr_ts2
meas tran dxm find v(matbx) at=$&tr_ts2
meas tran dxx find v(misbx) at=$&tr_ts2
let hm_ = dmm gt half
let sm_ = dmx gt half
let hx_ = dxm gt half
let sx_ = dxx gt half
let wm_ = 1 - hm_*(1 - sm_)
let wx_ = 1 - sx_*(1 - hx_)
let decision_errors = decision_errors + wm_ + wx_
let gm_ = 1000*(vm - hm)
let gx_ = 1000*(hx - vx)
echo "decision dc_b match: MATCH $&hm_ MISS $&sm_, margin $&gm_ mV, wrong $&wm_"
echo "decision dc_b miss: MATCH $&hx_ MISS $&sx_, margin $&gx_ mV, wrong $&wx_"
if gm_ < decision_margin_mv
  let decision_margin_mv = gm_
end
if gx_ < decision_margin_mv
  let decision_margin_mv = gx_
end
* dc_b_idle: pattern dc_b, after the idle (S1)
let tm = -1
let tx = -1
meas tran tm when v(saebm)=$&half rise=1 td=$&ts1
meas tran tx when v(saebx)=$&half rise=1 td=$&ts1
if tm < ts1
  echo "Error: no SAE rise in dc_b_idle (match)"
  quit 1
end
if tx < ts1
  echo "Error: no SAE rise in dc_b_idle (miss)"
  quit 1
end
meas tran vm find v(mlbbm) at=$&tm
meas tran vx find v(mlbbx) at=$&tx
meas tran hm find v(vrefhbm) at=$&tm
meas tran hx find v(vrefhbx) at=$&tx
let e_dc_b_idle = 1000*abs(0.5*(hm + hx) - 0.5*(vm + vx))
let m_dc_b_idle = 1000*vm
let x_dc_b_idle = 1000*vx
let h_dc_b_idle = 500*(hm + hx)
echo "ref_error_dc_b_idle_mv = $&e_dc_b_idle"
echo "ml_match_dc_b_idle_mv = $&m_dc_b_idle"
echo "ml_miss_dc_b_idle_mv = $&x_dc_b_idle"
echo "vrefh_dc_b_idle_mv = $&h_dc_b_idle"
if e_dc_b_idle > ref_error_mv
  let ref_error_mv = e_dc_b_idle
end
meas tran dmm find v(matbm) at=$&tr_ts1
meas tran dmx find v(misbm) at=$&tr_ts1
meas tran dxm find v(matbx) at=$&tr_ts1
meas tran dxx find v(misbx) at=$&tr_ts1
let hm_ = dmm gt half
let sm_ = dmx gt half
let hx_ = dxm gt half
let sx_ = dxx gt half
let wm_ = 1 - hm_*(1 - sm_)
let wx_ = 1 - sx_*(1 - hx_)
let decision_errors = decision_errors + wm_ + wx_
let gm_ = 1000*(vm - hm)
let gx_ = 1000*(hx - vx)
echo "decision dc_b_idle match: MATCH $&hm_ MISS $&sm_, margin $&gm_ mV, wrong $&wm_"
echo "decision dc_b_idle miss: MATCH $&hx_ MISS $&sx_, margin $&gx_ mV, wrong $&wx_"
if gm_ < decision_margin_mv
  let decision_margin_mv = gm_
end
if gx_ < decision_margin_mv
  let decision_margin_mv = gx_
end
echo "decision_errors = $&decision_errors"
echo "decision_margin_mv = $&decision_margin_mv"
meas tran vr find v(vref) at=$&t_o
let ml_match_mv = m_own
let ml_miss_mv = x_own
let rep_match_err_mv = $rep_m - ml_match_mv
let rep_miss_err_mv = $rep_x - ml_miss_mv
let vmid_mv = 0.5*(m_own + x_own)
let vrefh_mv = h_own
let vref_mv = 1000*vr
let mid_vdd = 0.0005*(m_own + x_own)/vddv
let sep_vdd = 0.001*(m_own - x_own)/vddv
echo "ml_match_mv = $&ml_match_mv"
echo "ml_miss_mv = $&ml_miss_mv"
echo "rep_match_err_mv = $&rep_match_err_mv"
echo "rep_miss_err_mv = $&rep_miss_err_mv"
echo "vmid_mv = $&vmid_mv"
echo "vrefh_mv = $&vrefh_mv"
echo "vref_mv = $&vref_mv"
echo "mid_vdd = $&mid_vdd"
echo "separation_vdd = $&sep_vdd"
echo "ref_error_mv = $&ref_error_mv"
rusage time
.endc
