* decml unit bench: one segment (schematic): write, then searches
* One segment with bench word-line, bit-line and search-line drivers (the buf of blocks/gates.sp
* from PWL sources with 40 ps edges), VREF from a fixed source through a 4 kOhm rppd (ref4's
* tap + mux impedance) at vref_frac of VDD (0.30: near the trimmed midpoint at tt), EN_IN through a buf, MATCH and MISS loaded by the next
* segment's EN input and an estimated wire / NOR5 input load.
* Stored word: bit i holds i mod 2 (even bits 0: D1=1; odd bits 1: D2=1); no don't cares.
* Searches, EN_IN rising at 3 + 2.5 k ns, high 1.4 ns (cycle 2.5 ns, precharge 1.1 ns):
*  k0 full match, k1 bit 0 miss (ML_a, SL-D1 stack), k2 bit 5 miss (ML_a, SLB-D2 stack),
*  k3 bit 10 miss (ML_b), k4 bits 0 and 10 miss (both halves), k5 full match (after the both-
*  halves miss: energy cycle k5 to k6), k6 full match.
* Bits 0..5 are one lumped ML_a node in the schematic (one wire-load estimate), so every ML_a bit
* is electrically alike but for its stack: bit 0 and bit 5 cover the two stacks.
* The supply node is vd, not vdd: ngspice wraps a node named like a .param ({vdd}) into a new
* node when an X line has about 100 nodes or more and the deck has a .param (met here).
.include blocks/gates.sp
.include blocks/segment.sp
.param vref_frac=0.30
.option method=gear reltol=1e-4

VDD vd 0 {vdd}                                               ; core supply (node vd, see the header)
VDDML vddml 0 {vdd}                                          ; match-line supply: energy measured here
VRS vrs 0 {vref_frac*vdd}
XRV vrs vref 0 rppd w=0.5u l=7.5u                            ; ~4 kOhm: ref4 tap + mux source impedance
XCV vref 0 cparasitic c=30f ; wire load (est.) bank VREF wire near this segment

* write: WL high 0.5 to 1.5 ns; bit lines settle from 0.2 ns
VWLS wls 0 PWL(0.000n 0 0.500n 0 0.540n {vdd} 1.500n {vdd} 1.540n 0)
XBWL wls wl vd 0 buf
Vebl1S ebl1s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBebl1 ebl1s ebl1 vd 0 buf wn=1.2u wp=2.4u
Vebl1bS ebl1bs 0 PWL(0.000n 0)
XBebl1b ebl1bs ebl1b vd 0 buf wn=1.2u wp=2.4u
Vebl2S ebl2s 0 PWL(0.000n 0)
XBebl2 ebl2s ebl2 vd 0 buf wn=1.2u wp=2.4u
Vebl2bS ebl2bs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBebl2b ebl2bs ebl2b vd 0 buf wn=1.2u wp=2.4u
Vobl1S obl1s 0 PWL(0.000n 0)
XBobl1 obl1s obl1 vd 0 buf wn=1.2u wp=2.4u
Vobl1bS obl1bs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBobl1b obl1bs obl1b vd 0 buf wn=1.2u wp=2.4u
Vobl2S obl2s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBobl2 obl2s obl2 vd 0 buf wn=1.2u wp=2.4u
Vobl2bS obl2bs 0 PWL(0.000n 0)
XBobl2b obl2bs obl2b vd 0 buf wn=1.2u wp=2.4u

* search lines: bits 0, 5 and 10 toggle; the others hold the matching key (shared drivers)
VeslS esls 0 PWL(0.000n 0)
XBesl esls esl vd 0 buf wn=1.2u wp=2.4u
VeslbS eslbs 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBeslb eslbs eslb vd 0 buf wn=1.2u wp=2.4u
VoslS osls 0 PWL(0.000n 0 0.200n 0 0.240n {vdd})
XBosl osls osl vd 0 buf wn=1.2u wp=2.4u
VoslbS oslbs 0 PWL(0.000n 0)
XBoslb oslbs oslb vd 0 buf wn=1.2u wp=2.4u
VSL0S sl0s 0 PWL(0.000n 0 4.800n 0 4.840n {vdd} 7.300n {vdd} 7.340n 0 12.300n 0 12.340n {vdd} 14.800n {vdd} 14.840n 0)
XBSL0 sl0s sl0 vd 0 buf
VSLB0S slb0s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 4.800n {vdd} 4.840n 0 7.300n 0 7.340n {vdd} 12.300n {vdd} 12.340n 0 14.800n 0 14.840n {vdd})
XBSLB0 slb0s slb0 vd 0 buf
VSL5S sl5s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 7.300n {vdd} 7.340n 0 9.800n 0 9.840n {vdd})
XBSL5 sl5s sl5 vd 0 buf
VSLB5S slb5s 0 PWL(0.000n 0 7.300n 0 7.340n {vdd} 9.800n {vdd} 9.840n 0)
XBSLB5 slb5s slb5 vd 0 buf
VSL10S sl10s 0 PWL(0.000n 0 9.800n 0 9.840n {vdd} 14.800n {vdd} 14.840n 0)
XBSL10 sl10s sl10 vd 0 buf
VSLB10S slb10s 0 PWL(0.000n 0 0.200n 0 0.240n {vdd} 9.800n {vdd} 9.840n 0 14.800n 0 14.840n {vdd})
XBSLB10 slb10s slb10 vd 0 buf

* EN_IN: one buf like the preceding latch's output inverter
VENS ens 0 PWL(0.000n 0 3.000n 0 3.040n {vdd} 4.400n {vdd} 4.440n 0 5.500n 0 5.540n {vdd} 6.900n {vdd} 6.940n 0 8.000n 0 8.040n {vdd} 9.400n {vdd} 9.440n 0 10.500n 0 10.540n {vdd} 11.900n {vdd} 11.940n 0 13.000n 0 13.040n {vdd} 14.400n {vdd} 14.440n 0 15.500n 0 15.540n {vdd} 16.900n {vdd} 16.940n 0 18.000n 0 18.040n {vdd} 19.400n {vdd} 19.440n 0)
XBEN ens en vd 0 buf

* the segment under test (FRZ tied low as in a word)
XSEG wl
+ ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1
+ ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b
+ ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2
+ ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b
+ sl0 osl esl osl esl sl5 esl osl esl osl sl10 osl esl osl esl osl
+ slb0 oslb eslb oslb eslb slb5 eslb oslb eslb oslb slb10 oslb eslb oslb eslb oslb
+ en vref 0 mlb sae match miss vddml vd 0 segment

* loads: MATCH drives the next segment's EN_IN (its ml_share input inverter) and the wire,
* MISS a NOR5 input and the wire to the word's NOR5
XLM match nxen vd 0 inv wn=0.5u wp=1u                      ; next segment's EN input stage
XCLM match 0 cparasitic c=8f ; wire load (est.) MATCH to the next segment
XLX miss 0 cparasitic c=10f ; wire load (est.) MISS wire plus NOR5 input

.save v(en) v(sae) v(mlb) v(match) v(miss) v(vd) v(xseg.vrefh) v(xseg.mla) i(vddml)
.save @n.xseg.xsh.xmn1.nsg13_lv_nmos[vth]

.control
tran 10p 20.5n 0 50p
* figures: levels at the SAE 50% crossing (sep_vdd: full match against the worse one-bit ML_a
* miss; sep_mlb_vdd: against the ML_b miss), delay EN_IN 50% to MATCH/MISS 50%, glitch, kick, energy
meas tran vddv find v(vd) at=2n
let half = 0.5*vddv
* full match k5 (after the both-halves miss): V0, delay, MN1's own Vt at the sense instant
meas tran tsae5 when v(sae)=$&half rise=6
meas tran ten5 when v(en)=$&half rise=6
meas tran tm5 when v(match)=$&half rise=2
meas tran v0 find v(mlb) at=$&tsae5
meas tran vth1 find @n.xseg.xsh.xmn1.nsg13_lv_nmos[vth] at=$&tsae5
* one-bit ML_a misses k1 (bit 0), k2 (bit 5); ML_b miss k3 (bit 10)
meas tran tsae1 when v(sae)=$&half rise=2
meas tran tsae2 when v(sae)=$&half rise=3
meas tran ten1 when v(en)=$&half rise=2
meas tran ten2 when v(en)=$&half rise=3
meas tran ten3 when v(en)=$&half rise=4
meas tran tx1 when v(miss)=$&half rise=1
meas tran tx2 when v(miss)=$&half rise=2
meas tran tx3 when v(miss)=$&half rise=3
meas tran vm1 find v(mlb) at=$&tsae1
meas tran vm2 find v(mlb) at=$&tsae2
meas tran tsae3 when v(sae)=$&half rise=4
meas tran vm3 find v(mlb) at=$&tsae3
let tend1 = ten1 + 1.3e-9
let tend2 = ten2 + 1.3e-9
meas tran gl1 max v(match) from=$&ten1 to=$&tend1
meas tran gl2 max v(match) from=$&ten2 to=$&tend2
* decisions at the end of each evaluation (1 = output high)
let k = 0
let dec_ok = 1
while k < 7
  let tk = 3.05e-9 + 2.5e-9*k + 1.3e-9
  meas tran mk find v(match) at=$&tk
  meas tran xk find v(miss) at=$&tk
  let mb = mk gt half
  let xb = xk gt half
  echo "search k$&k match=$&mb miss=$&xb"
  if (k = 0) | (k = 5) | (k = 6)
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
* kick: held reference change minus ML_b change across SAE (full match k5)
let tkb = tsae5 - 20e-12
let tka = tsae5 + 150e-12
meas tran hb find v(xseg.vrefh) at=$&tkb
meas tran ha find v(xseg.vrefh) at=$&tka
meas tran bb find v(mlb) at=$&tkb
meas tran ba find v(mlb) at=$&tka
* energy: VDDML charge from the k5 evaluation to the k6 one, times VDD, over 16 bits
meas tran ten6 when v(en)=$&half rise=7
meas tran qml integ i(vddml) from=$&ten5 to=$&ten6
let v_miss = vm1
if vm2 > vm1
  let v_miss = vm2
end
let v0_match_vdd = v0/vddv
let v_miss_vdd = v_miss/vddv
let v_mlb_miss_vdd = vm3/vddv
let sep_mlb_vdd = (v0 - vm3)/vddv
let sep_vdd = (v0 - v_miss)/vddv
let headroom_mv = 1000*(vddv - vth1 - v0)
let tmax = tm5 - ten5
let t_en_to_mlb_miss_ps = 1e12*(tx3 - ten3)
if tx1 - ten1 > tmax
  let tmax = tx1 - ten1
end
if tx2 - ten2 > tmax
  let tmax = tx2 - ten2
end
if tx3 - ten3 > tmax
  let tmax = tx3 - ten3
end
let t_en_to_out_ps = 1e12*tmax
let t_en_to_match_ps = 1e12*(tm5 - ten5)
let t_en_to_miss_ps = 1e12*(tx1 - ten1)
let t_sense_ps = 1e12*(tsae5 - ten5)
let glitch_vdd = gl1/vddv
if gl2 > gl1
  let glitch_vdd = gl2/vddv
end
let kick_mv = 1000*((ha - hb) - (ba - bb))
let energy_fj_per_bit = -1e15*qml*vddv/16
let vref_vdd = hb/vddv
echo "decisions_ok = $&dec_ok"
echo "v0_match_vdd = $&v0_match_vdd"
echo "v_miss_vdd = $&v_miss_vdd"
echo "sep_vdd = $&sep_vdd"
echo "v_mlb_miss_vdd = $&v_mlb_miss_vdd"
echo "sep_mlb_vdd = $&sep_mlb_vdd"
echo "vth_mn1_v = $&vth1"
echo "headroom_mv = $&headroom_mv"
echo "t_sense_ps = $&t_sense_ps"
echo "t_en_to_match_ps = $&t_en_to_match_ps"
echo "t_en_to_miss_ps = $&t_en_to_miss_ps"
echo "t_en_to_mlb_miss_ps = $&t_en_to_mlb_miss_ps"
echo "t_en_to_out_ps = $&t_en_to_out_ps"
echo "glitch_vdd = $&glitch_vdd"
echo "vrefh_vdd = $&vref_vdd"
echo "kick_mv = $&kick_mv"
echo "energy_fj_per_bit = $&energy_fj_per_bit"
.endc
.end
