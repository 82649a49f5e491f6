* decml unit bench: one segment (schematic): write, then searches at the datasheet's cycle
* One segment with bench word-line, bit-line and search-line drivers (the buf of blocks/gates.sp
* from PWL sources with 40 ps edges), VREF from a source through a 4 kOhm rppd (ref4's tap + mux
* impedance) and the bank wire. EN_IN comes from an inverter sized as the word's enable gate
* driver; MATCH drives the word's enable gate for the next segment (nand2, inverter) and that
* segment's EN_IN (an ml_share), MISS a NOR5 input; wires as estimated.
* Cycle 2.5 ns: EN_IN high 1.6 ns, low 0.9 ns (SLE low); search lines change 0.35 ns before EN_IN.
* Stored word: bit i holds i mod 2 (even bits 0: D1=1; odd bits 1: D2=1); no don't cares.
* EN_IN rises at 3, 5.5, 8, 10.5, 13, 15.5 ns: k0 full match, k1 bit 0 miss (ML_a, SL-D1 stack),
* k2 bit 10 miss (ML_b), k3 bits 0 and 10 miss (both halves), k4 full match after it (reset and
* energy), k5 full match. Bit 0 is then rewritten to 1 (D2=1), and EN_IN rises at 20.5 and 23 ns:
* k6 full match, k7 bit 0 miss (ML_a, SLB-D2 stack).
* Three passes in one run: levels at SAE; the held reference at the midpoint of the match and
* ML_a-miss levels (as the trim puts it), judged; the held reference at the match level (k0 only),
* the latch undecided, for its kick residue. A twin segment, its latch's clock held low, gives ML_b
* and the held reference without the kick.
* The supply node is vd, not vdd: ngspice wraps a node named like a .param ({vdd}) into a new
* node when an X line has about 100 nodes or more and the deck has a .param (met here).
.include blocks/gates.sp
.include blocks/segment.sp
.param vrefv=0.33 sigma_mv=8.8 v0p=0.36
.option method=gear reltol=1e-4

VDD vd 0 {vdd}                                               ; core supply (node vd, see the header)
VDDML vddml 0 {vdd}                                          ; match-line supply: energy measured here
VDDMX vddmx 0 {vdd}                                          ; the twin's and the next segment's match-line supply
VRS vrs 0 {vrefv}
XRV vrs vref 0 rppd w=0.5u l=7.5u                            ; ~4 kOhm: ref4 tap + mux source impedance
XCV vref 0 cparasitic c=30f ; wire load (est.) bank VREF wire near this segment
VSIG sig 0 {sigma_mv}                                        ; word latch offset sigma (mV) for the rule: latch_tb, 30 samples, worst corner
* share headroom (DR10) without reaching into the segment: a copy of MN1 (2/0.13 um, body at 0)
* with its source at the match level V0 (from pass 1), diode-connected at a constant current of
* 100 nA x W/L; its gate sits Vt(V0) above V0, so headroom = VDD - v(hrg)
VHRS hrs 0 {v0p}                                             ; MN1's source (ML_b) at V0
IHR vd hrg 1.54u                                             ; 100 nA x W/L (2/0.13)
XHR hrg hrg hrs 0 sg13_lv_nmos w=2u l=0.13u                  ; copy of ml_share's MN1

* write: WL high 0.5 to 1.5 ns (word), 17.6 to 18.4 ns (bit 0 rewritten); bit lines settle first
VWLS wls 0 PWL(0.000n 0 0.500n 0 0.540n {vdd} 1.500n {vdd} 1.540n 0 17.600n 0 17.640n {vdd} 18.400n {vdd} 18.440n 0)
XBWL wls wl vd 0 buf wn=2.4u wp=4.8u
Vebl1S ebl1s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBebl1 ebl1s ebl1 vd 0 buf wn=2.4u wp=4.8u
Vebl1bS ebl1bs 0 PWL(0.000n 0)
XBebl1b ebl1bs ebl1b vd 0 buf wn=2.4u wp=4.8u
Vebl2S ebl2s 0 PWL(0.000n 0)
XBebl2 ebl2s ebl2 vd 0 buf wn=2.4u wp=4.8u
Vebl2bS ebl2bs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBebl2b ebl2bs ebl2b vd 0 buf wn=2.4u wp=4.8u
Vobl1S obl1s 0 PWL(0.000n 0)
XBobl1 obl1s obl1 vd 0 buf wn=2.4u wp=4.8u
Vobl1bS obl1bs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBobl1b obl1bs obl1b vd 0 buf wn=2.4u wp=4.8u
Vobl2S obl2s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBobl2 obl2s obl2 vd 0 buf wn=2.4u wp=4.8u
Vobl2bS obl2bs 0 PWL(0.000n 0)
XBobl2b obl2bs obl2b vd 0 buf wn=2.4u wp=4.8u
* bit 0's own bit lines: stored 0 (D1=1), then 1 (D2=1) from 17.3 ns
Vb0bl1S b0bl1s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 17.300n {vdd} 17.340n 0)
XBb0bl1 b0bl1s b0bl1 vd 0 buf wn=2.4u wp=4.8u
Vb0bl1bS b0bl1bs 0 PWL(0.000n 0 17.300n 0 17.340n {vdd})
XBb0bl1b b0bl1bs b0bl1b vd 0 buf wn=2.4u wp=4.8u
Vb0bl2S b0bl2s 0 PWL(0.000n 0 17.300n 0 17.340n {vdd})
XBb0bl2 b0bl2s b0bl2 vd 0 buf wn=2.4u wp=4.8u
Vb0bl2bS b0bl2bs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 17.300n {vdd} 17.340n 0)
XBb0bl2b b0bl2bs b0bl2b vd 0 buf wn=2.4u wp=4.8u

* search lines: bits 0 and 10 toggle; the others hold the matching key (shared drivers)
VeslS esls 0 PWL(0.000n 0)
XBesl esls esl vd 0 buf wn=2.4u wp=4.8u
VeslbS eslbs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBeslb eslbs eslb vd 0 buf wn=2.4u wp=4.8u
VoslS osls 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBosl osls osl vd 0 buf wn=2.4u wp=4.8u
VoslbS oslbs 0 PWL(0.000n 0)
XBoslb oslbs oslb vd 0 buf wn=2.4u wp=4.8u
VSL0S sl0s 0 PWL(0.000n 0 5.150n 0 5.190n {vdd} 7.650n {vdd} 7.690n 0 10.150n 0 10.190n {vdd} 12.650n {vdd} 12.690n 0 20.150n 0 20.190n {vdd} 22.650n {vdd} 22.690n 0)
XBSL0 sl0s sl0 vd 0 buf
VSLB0S slb0s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 5.150n {vdd} 5.190n 0 7.650n 0 7.690n {vdd} 10.150n {vdd} 10.190n 0 12.650n 0 12.690n {vdd} 20.150n {vdd} 20.190n 0 22.650n 0 22.690n {vdd})
XBSLB0 slb0s slb0 vd 0 buf
VSL10S sl10s 0 PWL(0.000n 0 7.650n 0 7.690n {vdd} 12.650n {vdd} 12.690n 0)
XBSL10 sl10s sl10 vd 0 buf
VSLB10S slb10s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 7.650n {vdd} 7.690n 0 12.650n 0 12.690n {vdd})
XBSLB10 slb10s slb10 vd 0 buf

* EN_IN: high 1.6 ns of each 2.5 ns cycle, through an inverter sized as the word's enable driver
VENS ens 0 PWL(0.000n 0 3.000n 0 3.040n {vdd} 4.600n {vdd} 4.640n 0 5.500n 0 5.540n {vdd} 7.100n {vdd} 7.140n 0 8.000n 0 8.040n {vdd} 9.600n {vdd} 9.640n 0 10.500n 0 10.540n {vdd} 12.100n {vdd} 12.140n 0 13.000n 0 13.040n {vdd} 14.600n {vdd} 14.640n 0 15.500n 0 15.540n {vdd} 17.100n {vdd} 17.140n 0 20.500n 0 20.540n {vdd} 22.100n {vdd} 22.140n 0 23.000n 0 23.040n {vdd} 24.600n {vdd} 24.640n 0)
XBEN ens en vd 0 buf wn=1.5u wp=3u

* the segment under test (FRZ tied low as in a word)
XSEG wl
+ b0bl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1
+ b0bl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b
+ b0bl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2
+ b0bl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b
+ sl0 osl esl osl esl osl esl osl esl osl sl10 osl esl osl esl osl
+ slb0 oslb eslb oslb eslb oslb eslb oslb eslb oslb slb10 oslb eslb oslb eslb oslb
+ en vref svrefh 0 mlb sae sae match miss vddml vd 0 segment

* kick twin: the segment's cells, share network, hold cap and wires, its latch's clock held low
* (as blocks/segment.sp); its ML_b and held reference are the DUT's without the latch's kick
.subckt seg_twin WL
+ BL1_0 BL1_1 BL1_2 BL1_3 BL1_4 BL1_5 BL1_6 BL1_7 BL1_8 BL1_9 BL1_10 BL1_11 BL1_12 BL1_13 BL1_14 BL1_15
+ BL1B_0 BL1B_1 BL1B_2 BL1B_3 BL1B_4 BL1B_5 BL1B_6 BL1B_7 BL1B_8 BL1B_9 BL1B_10 BL1B_11 BL1B_12 BL1B_13 BL1B_14 BL1B_15
+ BL2_0 BL2_1 BL2_2 BL2_3 BL2_4 BL2_5 BL2_6 BL2_7 BL2_8 BL2_9 BL2_10 BL2_11 BL2_12 BL2_13 BL2_14 BL2_15
+ BL2B_0 BL2B_1 BL2B_2 BL2B_3 BL2B_4 BL2B_5 BL2B_6 BL2B_7 BL2B_8 BL2B_9 BL2B_10 BL2B_11 BL2B_12 BL2B_13 BL2B_14 BL2B_15
+ SL_0 SL_1 SL_2 SL_3 SL_4 SL_5 SL_6 SL_7 SL_8 SL_9 SL_10 SL_11 SL_12 SL_13 SL_14 SL_15
+ SLB_0 SLB_1 SLB_2 SLB_3 SLB_4 SLB_5 SLB_6 SLB_7 SLB_8 SLB_9 SLB_10 SLB_11 SLB_12 SLB_13 SLB_14 SLB_15
+ EN_IN VREF MLB VREFH VDDML VDD VSS
* ML_a cells: least significant 6 bits, footed on DML
X0 WL BL1_0 BL1B_0 BL2_0 BL2B_0 SL_0 SLB_0 mla dml VDD VSS tcam16t
X1 WL BL1_1 BL1B_1 BL2_1 BL2B_1 SL_1 SLB_1 mla dml VDD VSS tcam16t
X2 WL BL1_2 BL1B_2 BL2_2 BL2B_2 SL_2 SLB_2 mla dml VDD VSS tcam16t
X3 WL BL1_3 BL1B_3 BL2_3 BL2B_3 SL_3 SLB_3 mla dml VDD VSS tcam16t
X4 WL BL1_4 BL1B_4 BL2_4 BL2B_4 SL_4 SLB_4 mla dml VDD VSS tcam16t
X5 WL BL1_5 BL1B_5 BL2_5 BL2B_5 SL_5 SLB_5 mla dml VDD VSS tcam16t
* ML_b cells: 10 bits, stacks to VSS
X6 WL BL1_6 BL1B_6 BL2_6 BL2B_6 SL_6 SLB_6 MLB VSS VDD VSS tcam16t
X7 WL BL1_7 BL1B_7 BL2_7 BL2B_7 SL_7 SLB_7 MLB VSS VDD VSS tcam16t
X8 WL BL1_8 BL1B_8 BL2_8 BL2B_8 SL_8 SLB_8 MLB VSS VDD VSS tcam16t
X9 WL BL1_9 BL1B_9 BL2_9 BL2B_9 SL_9 SLB_9 MLB VSS VDD VSS tcam16t
X10 WL BL1_10 BL1B_10 BL2_10 BL2B_10 SL_10 SLB_10 MLB VSS VDD VSS tcam16t
X11 WL BL1_11 BL1B_11 BL2_11 BL2B_11 SL_11 SLB_11 MLB VSS VDD VSS tcam16t
X12 WL BL1_12 BL1B_12 BL2_12 BL2B_12 SL_12 SLB_12 MLB VSS VDD VSS tcam16t
X13 WL BL1_13 BL1B_13 BL2_13 BL2B_13 SL_13 SLB_13 MLB VSS VDD VSS tcam16t
X14 WL BL1_14 BL1B_14 BL2_14 BL2B_14 SL_14 SLB_14 MLB VSS VDD VSS tcam16t
X15 WL BL1_15 BL1B_15 BL2_15 BL2B_15 SL_15 SLB_15 MLB VSS VDD VSS tcam16t
XSH EN_IN mla MLB dml sae VREF VREFH VSS VDDML VDD VSS ml_share
XSA MLB VREFH VSS match miss VDD VSS sense_latch          ; clock held low: the input load without the kick
XCH VREFH VSS cap_cmim w=6.3u l=6.3u                        ; as the segment's hold cap
XCWD dml VSS cparasitic c=17.4f ; wire load (est.) as the segment's
XCWS mla VSS cparasitic c=4.6f ; wire load (est.) as the segment's
XCWB MLB VSS cparasitic c=8.4f ; wire load (est.) as the segment's
XCWH VREFH VSS cparasitic c=5.25f ; wire load (est.) as the segment's
XCWE EN_IN VSS cparasitic c=13.7f ; wire load (est.) as the segment's
XCWA sae VSS cparasitic c=7.5f ; wire load (est.) as the segment's
.ends seg_twin

XTW wl
+ b0bl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1
+ b0bl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b
+ b0bl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2
+ b0bl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b
+ sl0 osl esl osl esl osl esl osl esl osl sl10 osl esl osl esl osl
+ slb0 oslb eslb oslb eslb oslb eslb oslb eslb oslb slb10 oslb eslb oslb eslb oslb
+ en vref tmlb tvrefh vddmx vd 0 seg_twin

* loads as in the word: MATCH into the next segment's enable gate and its EN_IN, MISS into NOR5
XLG match vd nxenb vd 0 nand2 wn=1.2u wp=1.2u                ; word's enable gate (MATCH & EN0)
XLGD nxenb nxen vd 0 inv wn=1.5u wp=3u
XLD nxen lmla lmlb ldml lsae vref lvrefh 0 vddmx vd 0 ml_share   ; next segment's EN_IN
XLCA lmla 0 cparasitic c=12f ; next segment ML_a (est.)
XLCB lmlb 0 cparasitic c=18f ; next segment ML_b (est.)
XLCH lvrefh 0 cparasitic c=39f ; next segment hold cap (est.)
XCLM match 0 cparasitic c=8f ; wire load (est.) MATCH to the enable gate
XLNI miss lnx vd 0 inv wn=1u wp=4u                           ; NOR5 input (1 um NMOS, 4 um stack PMOS)
XCLX miss 0 cparasitic c=10f ; wire load (est.) MISS to the word's NOR5

.save v(sig) v(tmlb) v(tvrefh) v(xseg.xsa.da) v(xseg.xsa.db) v(en) v(sae) v(mlb) v(match) v(miss) v(vd) v(vref) v(svrefh) v(xseg.mla) v(nxen) v(hrg) v(hrs) i(vddml)

.control
set num_threads=1
* pass 1: levels at SAE with the reference near the midpoint
tran 10p 25.5n 0 50p
meas tran vddv find v(vd) at=2n
let half = 0.5*vddv
meas tran ta5 when v(sae)=$&half rise=6
meas tran ta1 when v(sae)=$&half rise=2
meas tran ta7 when v(sae)=$&half rise=8
meas tran p1v0 find v(mlb) at=$&ta5
meas tran p1m1 find v(mlb) at=$&ta1
meas tran p1m7 find v(mlb) at=$&ta7
let tb5 = ta5 - 15e-12
meas tran p1h find v(svrefh) at=$&tb5
let p1ma = p1m1
if p1m7 > p1m1
  let p1ma = p1m7
end
let vref_new = @vrs[dc] + (p1v0 + p1ma)/2 - p1h
set vrefs = "$&vref_new"
set v0ps = "$&p1v0"
* pass 2: held reference at the midpoint of the match and one-bit ML_a miss levels
alterparam vrefv = $vrefs
alterparam v0p = $v0ps
reset
tran 10p 25.5n 0 50p
meas tran vddv find v(vd) at=2n
let half = 0.5*vddv
let lo = 0.1*vddv
* EN_IN, SAE rises (count = search + 1); MATCH rises k0 k4 k5 k6, MISS rises k1 k2 k3 k7
meas tran te0 when v(en)=$&half rise=1
meas tran te1 when v(en)=$&half rise=2
meas tran te2 when v(en)=$&half rise=3
meas tran te3 when v(en)=$&half rise=4
meas tran te4 when v(en)=$&half rise=5
meas tran te5 when v(en)=$&half rise=6
meas tran te6 when v(en)=$&half rise=7
meas tran te7 when v(en)=$&half rise=8
meas tran tf3 when v(en)=$&half fall=4
meas tran ts0 when v(sae)=$&half rise=1
meas tran ts1 when v(sae)=$&half rise=2
meas tran ts2 when v(sae)=$&half rise=3
meas tran ts4 when v(sae)=$&half rise=5
meas tran ts5 when v(sae)=$&half rise=6
meas tran ts6 when v(sae)=$&half rise=7
meas tran ts7 when v(sae)=$&half rise=8
meas tran tm0 when v(match)=$&half rise=1
meas tran tm4 when v(match)=$&half rise=2
meas tran tm5 when v(match)=$&half rise=3
meas tran tm6 when v(match)=$&half rise=4
meas tran tx1 when v(miss)=$&half rise=1
meas tran tx2 when v(miss)=$&half rise=2
meas tran tx7 when v(miss)=$&half rise=4
meas tran tn5 when v(nxen)=$&half rise=3
* ML_b and the held reference at SAE
meas tran v0a find v(mlb) at=$&ts0
meas tran v0b find v(mlb) at=$&ts4
meas tran v0c find v(mlb) at=$&ts5
meas tran v0d find v(mlb) at=$&ts6
meas tran vm1 find v(mlb) at=$&ts1
meas tran vm2 find v(mlb) at=$&ts2
meas tran vm7 find v(mlb) at=$&ts7
meas tran vh5 find v(svrefh) at=$&ts5
meas tran vg1 find v(hrg) at=$&ts5
meas tran vs1 find v(hrs) at=$&ts5
let vth1 = vg1 - vs1
* kick at the decision (the latch's first stage reaching VDD/2 on its faster side): held
* reference and ML_b against the twin's; hold switch injection: held reference against VREF
let ka = ts5 - 10e-12
let ka0 = ts0 - 10e-12
meas tran kh0 find v(svrefh) at=$&ka
meas tran kv0 find v(vref) at=$&ka
meas tran tdam when v(xseg.xsa.da)=$&half rise=6
meas tran tdbm when v(xseg.xsa.db)=$&half rise=6
let tdm = tdam
if tdbm < tdam
  let tdm = tdbm
end
meas tran kh1 find v(svrefh) at=$&tdm
meas tran kt1 find v(tvrefh) at=$&tdm
meas tran kb1 find v(mlb) at=$&tdm
meas tran kc1 find v(tmlb) at=$&tdm
meas tran tdax when v(xseg.xsa.da)=$&half rise=2
meas tran tdbx when v(xseg.xsa.db)=$&half rise=2
let tdx = tdax
if tdbx < tdax
  let tdx = tdbx
end
meas tran mh1 find v(svrefh) at=$&tdx
meas tran mt1 find v(tvrefh) at=$&tdx
meas tran mb1 find v(mlb) at=$&tdx
meas tran mc1 find v(tmlb) at=$&tdx
let kick_ref_mv = 1000*(kh1 - kt1)
let kick_mlb_mv = 1000*(kb1 - kc1)
let kres_match = 1000*((kh1 - kt1) - (kb1 - kc1))
let kres_miss = 1000*((mh1 - mt1) - (mb1 - mc1))
let kick_residue_mv = kres_match
if abs(kres_miss) > abs(kres_match)
  let kick_residue_mv = kres_miss
end
let inj_mv = 1000*(kh0 - kv0)
* glitch on MATCH in the one-bit ML_a misses
let tg1 = te1 + 1.5e-9
let tg7 = te7 + 1.5e-9
meas tran gl1 max v(match) from=$&te1 to=$&tg1
meas tran gl7 max v(match) from=$&te7 to=$&tg7
* reset after the both-halves miss k3: lines and outputs before the next EN_IN rise
let tr = te4 - 10e-12
meas tran ra find v(xseg.mla) at=$&tr
meas tran rb find v(mlb) at=$&tr
meas tran rm find v(match) at=$&tr
meas tran rx find v(miss) at=$&tr
let a95 = 0.95*vddv
meas tran tra when v(xseg.mla)=$&a95 rise=1 td=$&tf3
meas tran trx when v(miss)=$&lo fall=1 td=$&tf3
* decisions at the end of each evaluation (1 = output high)
let tks = vector(8)
let tks[0] = 3e-9
let tks[1] = 5.5e-9
let tks[2] = 8e-9
let tks[3] = 10.5e-9
let tks[4] = 13e-9
let tks[5] = 15.5e-9
let tks[6] = 20.5e-9
let tks[7] = 23e-9
let k = 0
let dec_ok = 1
while k < 8
  let tk = tks[k] + 1.5e-9
  meas tran mk find v(match) at=$&tk
  meas tran xk find v(miss) at=$&tk
  let mb = mk gt half
  let xb = xk gt half
  echo "search k$&k match=$&mb miss=$&xb"
  if (k = 0) | (k = 4) | (k = 5) | (k = 6)
    if (mb = 0) | (xb = 1)
      let dec_ok = 0
    end
  else
    if (mb = 1) | (xb = 0)
      let dec_ok = 0
    end
  end
  let k = k + 1
end
* energy: VDDML charge over the k4 cycle (full match after a both-halves miss), times VDD, 16 bits
meas tran qml integ i(vddml) from=$&te4 to=$&te5
* figures
let v0 = v0a
if v0b < v0
  let v0 = v0b
end
if v0c < v0
  let v0 = v0c
end
if v0d < v0
  let v0 = v0d
end
let vma = vm1
if vm7 > vm1
  let vma = vm7
end
let vmw = vma
if vm2 > vma
  let vmw = vm2
end
let t_sense_ps = 1e12*(ts5 - te5)
let t_sae_to_match_ps = 1e12*(tm5 - ts5)
let t_sae_to_miss_ps = 1e12*(tx1 - ts1)
if tx2 - ts2 > tx1 - ts1
  let t_sae_to_miss_ps = 1e12*(tx2 - ts2)
end
if 1e12*(tx7 - ts7) > t_sae_to_miss_ps
  let t_sae_to_miss_ps = 1e12*(tx7 - ts7)
end
let tmax = tm0 - te0
if tm4 - te4 > tmax
  let tmax = tm4 - te4
end
if tm5 - te5 > tmax
  let tmax = tm5 - te5
end
if tm6 - te6 > tmax
  let tmax = tm6 - te6
end
let t_en_to_match_ps = 1e12*tmax
let xmax = tx1 - te1
if tx2 - te2 > xmax
  let xmax = tx2 - te2
end
if tx7 - te7 > xmax
  let xmax = tx7 - te7
end
let t_en_to_miss_ps = 1e12*xmax
let t_en_to_out_ps = t_en_to_match_ps
if t_en_to_miss_ps > t_en_to_out_ps
  let t_en_to_out_ps = t_en_to_miss_ps
end
let t_match_to_next_en_ps = 1e12*(tn5 - tm5)
let v0_match_vdd = v0/vddv
let v_miss_a_vdd = vma/vddv
let v_miss_b_vdd = vm2/vddv
let v_miss_sl_d1_mv = 1000*vm1
let v_miss_slb_d2_mv = 1000*vm7
let sep_mv = 1000*(v0 - vmw)
let sep_vdd = (v0 - vmw)/vddv
let margin_match_mv = 1000*(v0 - vh5)
let margin_miss_mv = 1000*(vh5 - vmw)
let headroom_mv = 1000*(vddv - vth1 - v0)
let glitch_vdd = gl1/vddv
if gl7 > gl1
  let glitch_vdd = gl7/vddv
end
let reset_mla_vdd = ra/vddv
let reset_mlb_mv = 1000*rb
let reset_out_vdd = rm/vddv
if rx > rm
  let reset_out_vdd = rx/vddv
end
let reset_time_ps = 1e12*(tra - tf3)
if trx - tf3 > tra - tf3
  let reset_time_ps = 1e12*(trx - tf3)
end
let reset_ok = (ra ge a95) & (rb le 0.01*vddv) & (rm le lo) & (rx le lo)
let energy_fj_per_bit = -1e15*qml*vddv/16
let vrefh_vdd = vh5/vddv
echo "decisions_ok = $&dec_ok"
echo "t_sense_ps = $&t_sense_ps"
echo "t_sae_to_match_ps = $&t_sae_to_match_ps"
echo "t_sae_to_miss_ps = $&t_sae_to_miss_ps"
echo "t_en_to_match_ps = $&t_en_to_match_ps"
echo "t_en_to_miss_ps = $&t_en_to_miss_ps"
echo "t_en_to_out_ps = $&t_en_to_out_ps"
echo "t_match_to_next_en_ps = $&t_match_to_next_en_ps"
echo "v0_match_vdd = $&v0_match_vdd"
echo "v_miss_a_vdd = $&v_miss_a_vdd"
echo "v_miss_b_vdd = $&v_miss_b_vdd"
echo "v_miss_sl_d1_mv = $&v_miss_sl_d1_mv"
echo "v_miss_slb_d2_mv = $&v_miss_slb_d2_mv"
echo "vrefh_vdd = $&vrefh_vdd"
echo "sep_mv = $&sep_mv"
echo "sep_vdd = $&sep_vdd"
echo "margin_match_mv = $&margin_match_mv"
echo "margin_miss_mv = $&margin_miss_mv"
echo "kick_ref_mv = $&kick_ref_mv"
echo "kick_mlb_mv = $&kick_mlb_mv"
echo "kick_residue_match_mv = $&kres_match"
echo "kick_residue_miss_mv = $&kres_miss"
echo "hold_injection_mv = $&inj_mv"
echo "vth_mn1_v = $&vth1"
echo "headroom_mv = $&headroom_mv"
echo "glitch_vdd = $&glitch_vdd"
echo "reset_time_ps = $&reset_time_ps"
echo "reset_mla_vdd = $&reset_mla_vdd"
echo "reset_mlb_mv = $&reset_mlb_mv"
echo "reset_out_vdd = $&reset_out_vdd"
echo "reset_ok = $&reset_ok"
echo "energy_fj_per_bit = $&energy_fj_per_bit"
* pass 3 (to 5 ns, search k0): held reference at the match level, the latch undecided; the kick
* residue here is what moves its threshold (a decided latch kicks its winning side, too late to matter)
meas tran b0h find v(svrefh) at=$&ka0
let vref_bal = @vrs[dc] + v0a - b0h
set vbals = "$&vref_bal"
set seps = "$&sep_mv"
alterparam vrefv = $vbals
reset
tran 10p 5n 0 10p
meas tran vddv find v(vd) at=2n
let half = 0.5*vddv
meas tran tda when v(xseg.xsa.da)=$&half rise=1
meas tran tdb when v(xseg.xsa.db)=$&half rise=1
let td = tda
if tdb < tda
  let td = tdb
end
meas tran bh1 find v(svrefh) at=$&td
meas tran bt1 find v(tvrefh) at=$&td
meas tran bb1 find v(mlb) at=$&td
meas tran bc1 find v(tmlb) at=$&td
let kick_residue_twin_mv = 1000*((bh1 - bt1) - (bb1 - bc1))
* the same without the twin (it does not hold the extracted segment's parasitics): the held
* reference's and ML_b's moves from SAE to the decision, ML_b's own drift before SAE taken out
meas tran tsk when v(sae)=$&half rise=1
let tsk0 = tsk - 50e-12
meas tran bb0 find v(mlb) at=$&tsk
meas tran bbp find v(mlb) at=$&tsk0
meas tran bh0 find v(svrefh) at=$&tsk
let mlb_drift = (bb0 - bbp)/50e-12
let kick_residue_mv = 1000*((bh1 - bh0) - (bb1 - bb0 - mlb_drift*(td - tsk)))
* separation rule (R10): 2 x (trim error 27 mV + kick residue + 4 sigma + V_res 20 mV), sigma
* from the sigma_mv parameter
meas tran sigma_mv find v(sig) at=1n
let s_req_mv = 2*(27 + abs(kick_residue_mv) + 4*sigma_mv + 20)
let sep_over_rule_mv = $seps - s_req_mv
echo "kick_residue_mv = $&kick_residue_mv"
echo "kick_residue_twin_mv = $&kick_residue_twin_mv"
echo "sigma_rule_mv = $&sigma_mv"
echo "s_req_mv = $&s_req_mv"
echo "sep_over_rule_mv = $&sep_over_rule_mv"
.endc
.end
