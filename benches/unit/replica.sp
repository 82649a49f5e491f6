* decml unit bench: replica (schematic): write rows M and X, then four searches
* Rows written through bench bit-line bufs (40 ps edges): row M holds bit i = i mod 2 (even bits
* stored 0: D1=1, odd bits stored 1: D2=1); row X the same with bit 0 stored 1 (an ML_a bit: the
* key's 0 on bit 0 misses through its SLB-D2 stack). The key is row M's word.
* VREF from a source through a 4 kOhm rppd (ref4's output impedance) and the bank wire.
* Searches (EN_IN rises 4, 8, 12, 16 ns, high 1.6 ns; VREF and SWAP change 2.5 ns after): VREF = 0.15, 0.32, 0.15, 0.32 VDD;
* SWAP = 0, 0, 1, 1. DECIDE (held by the replica until its next decision) must read 1, 0, 1, 0,
* read 3 ns after each EN_IN rise.
* Prints: v_match, v_miss (ML_b of M and X at their SAE 50% rise), v_avg_calc, v_cp (comparator
* average node at CLK rise), v_cn, v_held (CN at SAE: the held VREF), t_sae_ps, t_clk_ps (from EN_IN 50%), decide_k, decide_errors.
.include blocks/gates.sp
.include blocks/replica.sp
.include blocks/segment.sp
.option method=gear reltol=1e-4

VDD vd 0 {vdd}                    ; supply node vd, swap node swp: ngspice reads a node named like a .param
*                                   (vdd, swap) late in a long instance line as that parameter
VDDML vddml 0 {vdd}
VRS vrs 0 PWL(0 {0.15*vdd} 6.5n {0.15*vdd} 6.6n {0.32*vdd} 10.5n {0.32*vdd} 10.6n {0.15*vdd} 14.5n {0.15*vdd} 14.6n {0.32*vdd})
XRV vrs vref 0 rppd w=0.5u l=7.5u                            ; ~4 kOhm: ref4 tap + mux output impedance
XCV vref 0 cparasitic c=30f ; wire load (est.) bank VREF wire near the replica

* write: bit lines from 0.2 ns (row M pattern), bit 0 to row X's pattern at 1.7 ns
VWM wms 0 PWL(0 0 0.5n 0 0.54n {vdd} 1.5n {vdd} 1.54n 0)
XBWM wms wlm vd 0 buf
VWX wxs 0 PWL(0 0 2.0n 0 2.04n {vdd} 3.0n {vdd} 3.04n 0)
XBWX wxs wlx vd 0 buf
VB10 b10s 0 PWL(0 0 0.2n 0 0.24n {vdd} 1.7n {vdd} 1.74n 0)
XBB10 b10s bl10 vd 0 buf wn=1.2u wp=2.4u
VB1B0 b1b0s 0 PWL(0 0 1.7n 0 1.74n {vdd})
XBB1B0 b1b0s bl1b0 vd 0 buf wn=1.2u wp=2.4u
VB20 b20s 0 PWL(0 0 1.7n 0 1.74n {vdd})
XBB20 b20s bl20 vd 0 buf wn=1.2u wp=2.4u
VB2B0 b2b0s 0 PWL(0 0 0.2n 0 0.24n {vdd} 1.7n {vdd} 1.74n 0)
XBB2B0 b2b0s bl2b0 vd 0 buf wn=1.2u wp=2.4u
VHI his 0 PWL(0 0 0.2n 0 0.24n {vdd})
VLO los 0 0
XBE1 his ebl1 vd 0 buf wn=1.2u wp=2.4u
XBE1B los ebl1b vd 0 buf wn=1.2u wp=2.4u
XBE2 los ebl2 vd 0 buf wn=1.2u wp=2.4u
XBE2B his ebl2b vd 0 buf wn=1.2u wp=2.4u
XBO1 los obl1 vd 0 buf wn=1.2u wp=2.4u
XBO1B his obl1b vd 0 buf wn=1.2u wp=2.4u
XBO2 his obl2 vd 0 buf wn=1.2u wp=2.4u
XBO2B los obl2b vd 0 buf wn=1.2u wp=2.4u
* search lines: the key = row M's word, static
XBS0 los sl0 vd 0 buf wn=1.2u wp=2.4u
XBSB0 his slb0 vd 0 buf wn=1.2u wp=2.4u
XBSE los esl vd 0 buf wn=1.2u wp=2.4u
XBSBE his eslb vd 0 buf wn=1.2u wp=2.4u
XBSO his osl vd 0 buf wn=1.2u wp=2.4u
XBSBO los oslb vd 0 buf wn=1.2u wp=2.4u
* EN_IN and SWAP
VENS ens 0 PWL(0 0 4n 0 4.04n {vdd} 5.6n {vdd} 5.64n 0 8n 0 8.04n {vdd} 9.6n {vdd} 9.64n 0 12n 0 12.04n {vdd} 13.6n {vdd} 13.64n 0 16n 0 16.04n {vdd} 17.6n {vdd} 17.64n 0)
XBEN ens en vd 0 buf
VSWS sws 0 PWL(0 0 10.5n 0 10.54n {vdd})
XBSW sws swp vd 0 buf

XR wlm wlx
+ bl10 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1 ebl1 obl1
+ bl1b0 obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b ebl1b obl1b
+ bl20 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2 ebl2 obl2
+ bl2b0 obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b ebl2b obl2b
+ sl0 osl esl osl esl osl esl osl esl osl esl osl esl osl esl osl
+ slb0 oslb eslb oslb eslb oslb eslb oslb eslb oslb eslb oslb eslb oslb eslb oslb
+ en swp vref decide vddml vd 0 replica
XCLD decide 0 cparasitic c=5f ; wire load (est.) DECIDE to the trim FSM

.save v(en) v(decide) v(vd) v(xr.mlb_m) v(xr.mlb_x) v(xr.sae_m) v(xr.sae_x) v(xr.clk) v(xr.cp) v(xr.cn) v(xr.avg) v(vref)
.control
tran 5p 19.6n
meas tran vddv find v(vd) at=1n
let half = 0.5*vddv
let k = 1
let errs = 0
while k <= 4
  meas tran ten when v(en)=$&half rise=$&k
  meas tran tsm when v(xr.sae_m)=$&half rise=$&k
  meas tran tsx when v(xr.sae_x)=$&half rise=$&k
  meas tran tck when v(xr.clk)=$&half rise=$&k
  meas tran vm find v(xr.mlb_m) at=$&tsm
  meas tran vx find v(xr.mlb_x) at=$&tsx
  meas tran vcp find v(xr.cp) at=$&tck
  meas tran vcn find v(xr.cn) at=$&tck
  meas tran vh1 find v(xr.cn) at=$&tsm
  let tend = ten + 3n
  meas tran dv find v(decide) at=$&tend
  let d = dv gt half
  let va = (vm + vx)/2
  let tsae = 1e12*(tsm - ten)
  let tclk = 1e12*(tck - ten)
  echo "v_match_$&k = $&vm"
  echo "v_miss_$&k = $&vx"
  echo "v_avg_calc_$&k = $&va"
  echo "v_cp_$&k = $&vcp"
  echo "v_cn_$&k = $&vcn"
  echo "v_held_$&k = $&vh1"
  echo "t_sae_ps_$&k = $&tsae"
  echo "t_clk_ps_$&k = $&tclk"
  echo "decide_$&k = $&d"
  let w = k - 2*floor(k/2)
  let errs = errs + abs(d - w)
  let k = k + 1
end
echo "decide_errors = $&errs"
.endc
