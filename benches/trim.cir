* decml trim bench body. benches/trim.py writes the deck: a title, .include of the sign-off header
* and netlist, then this file. Plan: "Operation and modes", trim; DR1, DR6, DR8, DR11.
* Holds ref4 with the bank's hold caps on VREF (the replica's two, the segment's, 61 lumped with
* their switches), the replica, the critical segment (B2: bit 0 on ML_a), sl_drivers and wl_drivers from
* one SLE, EN gates (and2) from an EVAL stand-in (a buf from a PWL, tev after SLE rise). Logic
* inputs come from PWL or DC sources through buf gates; supplies {vdd}; the replica's and the
* segment's match-line supplies are separate sources at {vdd}.
* Pattern: bit i stores i mod 2 (even: stored 0, D1 = 1; odd: stored 1, D2 = 1); row M and the
* segment hold it, row X the same with bit 0 stored 1. Key K = the stored word: M and the segment
* match, X misses on bit 0 (ML_a, SLB-D2 stack); key K' (bit 0 = 1) misses the segment on bit 0.
* Two phases, one parse each (one mismatch sample throughout):
*  trim = 1: write M and X (1 ns slots, SLE low), then the 8 search cycles of benches/trim_loop.inc,
*    one every tdt = 42.5 ns (a search, then 16 cycles of 2.5 ns for VREF to settle, SLE low);
*    DECIDE is read at the end of SLE high. The segment is left out (the bank load keeps its cap).
*  trim = 0, at the code found: write M, X and the segment; search K, then K'.
* Figures: ml_match_mv, ml_miss_mv (segment ML_b at its SAE 50% rise), vmid_mv, vrefh_mv (the
* segment's held reference at those instants, mean of two), ref_error_mv = |vrefh - mid|.
.include blocks/gates.sp
.include blocks/sl_driver.sp
.include blocks/wl_driver.sp
.include blocks/replica.sp
.include benches/lib/bank.sp
.param code=8 swap=0 trim=1
.param tw=0.1n thi=3n tev=0.33n         ; thi: SLE high; the replica decides ~2.1 ns after SLE at ss_cold
.param tt0=2.3n tdt=42.5n       ; tdt: keep equal to the .control vector tdt
.param ts1=3.3n ts2={ts1+thi+0.8n}
.option method=gear reltol=1e-4

* Node names: no node may share a name with a .param (vdd, swap, ...): with a .param in the deck,
* ngspice rewrites such a node in a long X line into {name}, a new floating net (the segment's and
* the replica's supply came out floating). The supply net is vdds (trim_supply for the loop).
VDD vdds 0 {vdd}
VDDML vddml 0 {vdd}                 ; the segment's match-line supply
VDDR vddmlr 0 {vdd}                 ; the replica's match-line supply, kept apart

* trim code and swap (set by the trim loop), through real gates
VC3 c3s 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
VC2 c2s 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
VC1 c1s 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
VC0 c0s 0 dc {vdd*(code-2*floor(code/2))}
VSWAP sws 0 dc {vdd*swap}
XBC3 c3s c3 vdds 0 buf
XBC2 c2s c2 vdds 0 buf
XBC1 c1s c1 vdds 0 buf
XBC0 c0s c0 vdds 0 buf
XBSW sws swp vdds 0 buf

* reference and the bank's VREF load
XREF c3 c2 c1 c0 vref vdds 0 ref4
XBANK vref eval vdds 0 bank_rest nrest={61+trim}
XCWV vref 0 cparasitic c=300f ; wire load (est.) bank VREF line across 64 latches

* write slots: SEL over the slot, WE 0.3 to 0.9 ns into it; M, X, then the segment (trim = 0)
VWE wes 0 PWL(0 0 {tw+0.3n} 0 {tw+0.34n} {vdd} {tw+0.9n} {vdd} {tw+0.94n} 0 {tw+1.3n} 0 {tw+1.34n} {vdd} {tw+1.9n} {vdd} {tw+1.94n} 0 {tw+2.3n} 0 {tw+2.34n} {vdd*(1-trim)} {tw+2.9n} {vdd*(1-trim)} {tw+2.94n} 0)
XBWE wes we vdds 0 buf
VSELM ssm 0 PWL(0 0 {tw} 0 {tw+40p} {vdd} {tw+1n} {vdd} {tw+1.04n} 0)
XBSELM ssm selm vdds 0 buf
VSELX ssx 0 PWL(0 0 {tw+1n} 0 {tw+1.04n} {vdd} {tw+2n} {vdd} {tw+2.04n} 0)
XBSELX ssx selx vdds 0 buf
XWLM selm we wlm vdds 0 wl_driver
XWLX selx we wlx vdds 0 wl_driver

* column data: W1/W2 of bit 0 (M, then X, then M again for the segment); even and odd columns
VW10 w10s 0 PWL(0 {vdd} {tw+1n} {vdd} {tw+1.04n} 0 {tw+2n} 0 {tw+2.04n} {vdd})
VW20 w20s 0 PWL(0 0 {tw+1n} 0 {tw+1.04n} {vdd} {tw+2n} {vdd} {tw+2.04n} 0)
VHI his 0 {vdd}
VLO los 0 0
XBW10 w10s w1_0 vdds 0 buf
XBW20 w20s w2_0 vdds 0 buf
XBW1E his w1e vdds 0 buf
XBW2E los w2e vdds 0 buf
XBW1O los w1o vdds 0 buf
XBW2O his w2o vdds 0 buf
XBKE los ke vdds 0 buf
XBKO his ko vdds 0 buf
XBSLE sles sle vdds 0 buf wn=4u wp=8u     ; SLE clock driver: ~100 flop clock inputs
XBEV evs eval vdds 0 buf wn=2u wp=4u      ; EVAL stand-in driver: the bank's EN gates and hold switches
XCWEV eval 0 cparasitic c=40f ; wire load (est.) EVAL across the bank
XREN eval vdds ren vdds 0 and2             ; the replica's EN gate, as a word's EN0 gate
XCWD decide 0 cparasitic c=5f ; wire load (est.) DECIDE to the trim FSM

.if (trim == 1)
* trim phase: 8 search cycles, one every tdt; key K throughout
VSLE sles 0 PWL(0 0 {tt0+0*tdt+0} 0 {tt0+0*tdt+0+40p} {vdd} {tt0+0*tdt+thi} {vdd} {tt0+0*tdt+thi+40p} 0 {tt0+1*tdt+0} 0 {tt0+1*tdt+0+40p} {vdd} {tt0+1*tdt+thi} {vdd} {tt0+1*tdt+thi+40p} 0 {tt0+2*tdt+0} 0 {tt0+2*tdt+0+40p} {vdd} {tt0+2*tdt+thi} {vdd} {tt0+2*tdt+thi+40p} 0 {tt0+3*tdt+0} 0 {tt0+3*tdt+0+40p} {vdd} {tt0+3*tdt+thi} {vdd} {tt0+3*tdt+thi+40p} 0 {tt0+4*tdt+0} 0 {tt0+4*tdt+0+40p} {vdd} {tt0+4*tdt+thi} {vdd} {tt0+4*tdt+thi+40p} 0 {tt0+5*tdt+0} 0 {tt0+5*tdt+0+40p} {vdd} {tt0+5*tdt+thi} {vdd} {tt0+5*tdt+thi+40p} 0 {tt0+6*tdt+0} 0 {tt0+6*tdt+0+40p} {vdd} {tt0+6*tdt+thi} {vdd} {tt0+6*tdt+thi+40p} 0 {tt0+7*tdt+0} 0 {tt0+7*tdt+0+40p} {vdd} {tt0+7*tdt+thi} {vdd} {tt0+7*tdt+thi+40p} 0)
VEV evs 0 PWL(0 0 {tt0+0*tdt+tev} 0 {tt0+0*tdt+tev+40p} {vdd} {tt0+0*tdt+thi} {vdd} {tt0+0*tdt+thi+40p} 0 {tt0+1*tdt+tev} 0 {tt0+1*tdt+tev+40p} {vdd} {tt0+1*tdt+thi} {vdd} {tt0+1*tdt+thi+40p} 0 {tt0+2*tdt+tev} 0 {tt0+2*tdt+tev+40p} {vdd} {tt0+2*tdt+thi} {vdd} {tt0+2*tdt+thi+40p} 0 {tt0+3*tdt+tev} 0 {tt0+3*tdt+tev+40p} {vdd} {tt0+3*tdt+thi} {vdd} {tt0+3*tdt+thi+40p} 0 {tt0+4*tdt+tev} 0 {tt0+4*tdt+tev+40p} {vdd} {tt0+4*tdt+thi} {vdd} {tt0+4*tdt+thi+40p} 0 {tt0+5*tdt+tev} 0 {tt0+5*tdt+tev+40p} {vdd} {tt0+5*tdt+thi} {vdd} {tt0+5*tdt+thi+40p} 0 {tt0+6*tdt+tev} 0 {tt0+6*tdt+tev+40p} {vdd} {tt0+6*tdt+thi} {vdd} {tt0+6*tdt+thi+40p} 0 {tt0+7*tdt+tev} 0 {tt0+7*tdt+tev+40p} {vdd} {tt0+7*tdt+thi} {vdd} {tt0+7*tdt+thi+40p} 0)
XBK0 los k0 vdds 0 buf
XSD0 k0 sle w1_0 w2_0 sl_0 slb_0 bl1_0 bl1b_0 bl2_0 bl2b_0 vdds 0 sl_driver
XSD1 ko sle w1o w2o sl_1 slb_1 bl1_1 bl1b_1 bl2_1 bl2b_1 vdds 0 sl_driver
XSD2 ke sle w1e w2e sl_2 slb_2 bl1_2 bl1b_2 bl2_2 bl2b_2 vdds 0 sl_driver
XSD3 ko sle w1o w2o sl_3 slb_3 bl1_3 bl1b_3 bl2_3 bl2b_3 vdds 0 sl_driver
XSD4 ke sle w1e w2e sl_4 slb_4 bl1_4 bl1b_4 bl2_4 bl2b_4 vdds 0 sl_driver
XSD5 ko sle w1o w2o sl_5 slb_5 bl1_5 bl1b_5 bl2_5 bl2b_5 vdds 0 sl_driver
XSD6 ke sle w1e w2e sl_6 slb_6 bl1_6 bl1b_6 bl2_6 bl2b_6 vdds 0 sl_driver
XSD7 ko sle w1o w2o sl_7 slb_7 bl1_7 bl1b_7 bl2_7 bl2b_7 vdds 0 sl_driver
XSD8 ke sle w1e w2e sl_8 slb_8 bl1_8 bl1b_8 bl2_8 bl2b_8 vdds 0 sl_driver
XSD9 ko sle w1o w2o sl_9 slb_9 bl1_9 bl1b_9 bl2_9 bl2b_9 vdds 0 sl_driver
XSD10 ke sle w1e w2e sl_10 slb_10 bl1_10 bl1b_10 bl2_10 bl2b_10 vdds 0 sl_driver
XSD11 ko sle w1o w2o sl_11 slb_11 bl1_11 bl1b_11 bl2_11 bl2b_11 vdds 0 sl_driver
XSD12 ke sle w1e w2e sl_12 slb_12 bl1_12 bl1b_12 bl2_12 bl2b_12 vdds 0 sl_driver
XSD13 ko sle w1o w2o sl_13 slb_13 bl1_13 bl1b_13 bl2_13 bl2b_13 vdds 0 sl_driver
XSD14 ke sle w1e w2e sl_14 slb_14 bl1_14 bl1b_14 bl2_14 bl2b_14 vdds 0 sl_driver
XSD15 ko sle w1o w2o sl_15 slb_15 bl1_15 bl1b_15 bl2_15 bl2b_15 vdds 0 sl_driver
XREP wlm wlx bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ ren swp vref decide vddmlr vdds 0 replica
.else
* final phase: search K at ts1, then K' (bit 0 = 1) at ts2
VSLE sles 0 PWL(0 0 {ts1} 0 {ts1+40p} {vdd} {ts1+thi} {vdd} {ts1+thi+40p} 0 {ts2} 0 {ts2+40p} {vdd} {ts2+thi} {vdd} {ts2+thi+40p} 0)
VEV evs 0 PWL(0 0 {ts1+tev} 0 {ts1+tev+40p} {vdd} {ts1+thi} {vdd} {ts1+thi+40p} 0 {ts2+tev} 0 {ts2+tev+40p} {vdd} {ts2+thi} {vdd} {ts2+thi+40p} 0)
VK0 k0s 0 PWL(0 0 {ts1+thi+0.2n} 0 {ts1+thi+0.24n} {vdd})
XBK0 k0s k0 vdds 0 buf
XSD0 k0 sle w1_0 w2_0 sl_0 slb_0 bl1_0 bl1b_0 bl2_0 bl2b_0 vdds 0 sl_driver
XSD1 ko sle w1o w2o sl_1 slb_1 bl1_1 bl1b_1 bl2_1 bl2b_1 vdds 0 sl_driver
XSD2 ke sle w1e w2e sl_2 slb_2 bl1_2 bl1b_2 bl2_2 bl2b_2 vdds 0 sl_driver
XSD3 ko sle w1o w2o sl_3 slb_3 bl1_3 bl1b_3 bl2_3 bl2b_3 vdds 0 sl_driver
XSD4 ke sle w1e w2e sl_4 slb_4 bl1_4 bl1b_4 bl2_4 bl2b_4 vdds 0 sl_driver
XSD5 ko sle w1o w2o sl_5 slb_5 bl1_5 bl1b_5 bl2_5 bl2b_5 vdds 0 sl_driver
XSD6 ke sle w1e w2e sl_6 slb_6 bl1_6 bl1b_6 bl2_6 bl2b_6 vdds 0 sl_driver
XSD7 ko sle w1o w2o sl_7 slb_7 bl1_7 bl1b_7 bl2_7 bl2b_7 vdds 0 sl_driver
XSD8 ke sle w1e w2e sl_8 slb_8 bl1_8 bl1b_8 bl2_8 bl2b_8 vdds 0 sl_driver
XSD9 ko sle w1o w2o sl_9 slb_9 bl1_9 bl1b_9 bl2_9 bl2b_9 vdds 0 sl_driver
XSD10 ke sle w1e w2e sl_10 slb_10 bl1_10 bl1b_10 bl2_10 bl2b_10 vdds 0 sl_driver
XSD11 ko sle w1o w2o sl_11 slb_11 bl1_11 bl1b_11 bl2_11 bl2b_11 vdds 0 sl_driver
XSD12 ke sle w1e w2e sl_12 slb_12 bl1_12 bl1b_12 bl2_12 bl2b_12 vdds 0 sl_driver
XSD13 ko sle w1o w2o sl_13 slb_13 bl1_13 bl1b_13 bl2_13 bl2b_13 vdds 0 sl_driver
XSD14 ke sle w1e w2e sl_14 slb_14 bl1_14 bl1b_14 bl2_14 bl2b_14 vdds 0 sl_driver
XSD15 ko sle w1o w2o sl_15 slb_15 bl1_15 bl1b_15 bl2_15 bl2b_15 vdds 0 sl_driver
XREP wlm wlx bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ ren swp vref decide vddmlr vdds 0 replica
VSELW ssw 0 PWL(0 0 {tw+2n} 0 {tw+2.04n} {vdd} {tw+3n} {vdd} {tw+3.04n} 0)
XBSELW ssw selw vdds 0 buf
XWLW selw we wlw vdds 0 wl_driver
XCWLW wlw 0 cparasitic c=128f ; wire load (est.) the word's other 64 cells on its WL
XEN eval vdds en vdds 0 and2               ; the segment's EN gate (B2's, from a matching B1)
XS wlw bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15 bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15 bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15 bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15 sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15 slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ en vref 0 mlb sae match miss vddml vdds 0 segment
XLM match lm vdds 0 inv wn=0.6u wp=1.2u    ; load: the word's MATCH capture gate
XLX miss lx vdds 0 inv wn=1.0u wp=2.0u     ; load: the NOR5 input
XCWM match 0 cparasitic c=8f ; wire load (est.) MATCH to the capture
XCWX miss 0 cparasitic c=10f ; wire load (est.) MISS to the NOR5
.endif

.control
set num_threads=1
let tdt = 42.5e-9
let trim_t0 = 2.3e-9 + 3e-9 - 0.05e-9
let trim_dt = tdt
let trim_stop = trim_t0 + 7*tdt + 0.05e-9
set trim_supply = vdds
save v(decide) v(vdds) v(vref) v(xrep.cn)
.include benches/trim_loop.inc
rusage time
alterparam code = $&code
alterparam swap = 0
alterparam trim = 0
reset
save v(vdds) v(sae) v(mlb) v(xs.vrefh) v(vref) v(match) v(miss) v(xrep.sae_m) v(xrep.sae_x) v(xrep.mlb_m) v(xrep.mlb_x) v(xrep.clk) v(xrep.cp) v(xrep.cn)
tran 10p 10.4n 0 200p
meas tran vddv find v(vdds) at=1n
let half = 0.5*vddv
let t1 = -1
let t2 = -1
meas tran t1 when v(sae)=$&half rise=1 td=3.3n
meas tran t2 when v(sae)=$&half rise=1 td=7.1n
if t1 < 0
  echo "Error: no SAE rise in the match search"
  quit 1
end
if t2 < 0
  echo "Error: no SAE rise in the miss search"
  quit 1
end
meas tran vm find v(mlb) at=$&t1
meas tran vx find v(mlb) at=$&t2
meas tran vh1 find v(xs.vrefh) at=$&t1
meas tran vh2 find v(xs.vrefh) at=$&t2
meas tran vr find v(vref) at=$&t1
* the replica in the match search (M matches, X misses on bit 0): its frozen levels and CP, CN
meas tran tr1 when v(xrep.sae_m)=$&half rise=1 td=3.3n
meas tran tr2 when v(xrep.sae_x)=$&half rise=1 td=3.3n
meas tran tck when v(xrep.clk)=$&half rise=1 td=3.3n
meas tran rm find v(xrep.mlb_m) at=$&tr1
meas tran rx find v(xrep.mlb_x) at=$&tr2
meas tran rh find v(xrep.cn) at=$&tr1
meas tran rcp find v(xrep.cp) at=$&tck
meas tran rcn find v(xrep.cn) at=$&tck
let rep_match_mv = 1000*rm
let rep_miss_mv = 1000*rx
let rep_mid_mv = 500*(rm + rx)
let rep_held_mv = 1000*rh
let rep_cp_mv = 1000*rcp
let rep_cn_mv = 1000*rcn
echo "rep_match_mv = $&rep_match_mv"
echo "rep_miss_mv = $&rep_miss_mv"
echo "rep_mid_mv = $&rep_mid_mv"
echo "rep_held_mv = $&rep_held_mv"
echo "rep_cp_mv = $&rep_cp_mv"
echo "rep_cn_mv = $&rep_cn_mv"
let ml_match_mv = 1000*vm
let ml_miss_mv = 1000*vx
let vmid_mv = 500*(vm + vx)
let vrefh_mv = 500*(vh1 + vh2)
let vref_mv = 1000*vr
let ref_error_mv = abs(vrefh_mv - vmid_mv)
let sep_vdd = (vm - vx)/vddv
let mid_vdd = 0.5*(vm + vx)/vddv
echo "ml_match_mv = $&ml_match_mv"
echo "ml_miss_mv = $&ml_miss_mv"
echo "vmid_mv = $&vmid_mv"
echo "vrefh_mv = $&vrefh_mv"
echo "vref_mv = $&vref_mv"
echo "mid_vdd = $&mid_vdd"
echo "separation_vdd = $&sep_vdd"
echo "ref_error_mv = $&ref_error_mv"
rusage time
.endc
