* decml unit bench: tcam16t write through sl_driver + wl_driver, then a one-bit-miss compare
* One cell under test (XC) on a column of 18 rows: 17 more tcam16t cells with their word line
* low load the bit and search lines as a real column does. The word line carries the cell and
* the gate and wire load of 79 more cells (an 80-cell word). Logic inputs come from PWL
* sources through the buf of blocks/gates.sp (40 ps edges).
* Writes (SLE low), cycles of 1 ns from 1 ns, WL high ~0.35 to 0.75 ns into each cycle:
*   start (.ic) stored 1, then 0, 1, X, 0, X, 1, 0: all six transitions between the three states,
*   each storage node flipping from the opposite state. Stored nodes are checked at 0.95 ns.
* Compare: a 20 fF match line precharged by a bench PMOS while EN is low; EN rising turns the
* precharge off and a 2 um footer on DML on. Key 1 against stored 0 (SL.D1 stack) is the
* one-bit miss; key 0 then matches and ML must stay high.
* Prints write_ok, t_discharge_ps (EN 50% to ML 0.1 VDD), ml_match_min_vdd, the SL/SLB 10-90%
* edges into the full column, and the WL 10-90% rise on its 80-cell load.
.include blocks/gates.sp
.include cells/tcam16t.sp
.include blocks/sl_driver.sp
.include blocks/wl_driver.sp
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}

* bench logic sources
VKEYS keys 0 PWL(0 0 8.05n 0 8.09n {vdd} 9.60n {vdd} 9.64n 0)
XBKEY keys key vdd 0 buf
VSLES sles 0 PWL(0 0 0.20n 0 0.24n {vdd} 0.70n {vdd} 0.74n 0 8.30n 0 8.34n {vdd} 9.80n {vdd} 9.84n 0 10.30n 0 10.34n {vdd})
XBSLE sles sle vdd 0 buf
VW1S w1s 0 PWL(0 0 1.05n 0 1.09n {vdd} 2.05n {vdd} 2.09n 0 4.05n 0 4.09n {vdd} 5.05n {vdd} 5.09n 0 7.05n 0 7.09n {vdd})
XBW1 w1s w1 vdd 0 buf
VW2S w2s 0 PWL(0 {vdd} 1.05n {vdd} 1.09n 0 2.05n 0 2.09n {vdd} 3.05n {vdd} 3.09n 0 6.05n 0 6.09n {vdd} 7.05n {vdd} 7.09n 0)
XBW2 w2s w2 vdd 0 buf
VSELS sels 0 {vdd}
XBSEL sels sel vdd 0 buf
VWES wes 0 PWL(0 0
+ 1.35n 0 1.39n {vdd} 1.75n {vdd} 1.79n 0  2.35n 0 2.39n {vdd} 2.75n {vdd} 2.79n 0
+ 3.35n 0 3.39n {vdd} 3.75n {vdd} 3.79n 0  4.35n 0 4.39n {vdd} 4.75n {vdd} 4.79n 0
+ 5.35n 0 5.39n {vdd} 5.75n {vdd} 5.79n 0  6.35n 0 6.39n {vdd} 6.75n {vdd} 6.79n 0
+ 7.35n 0 7.39n {vdd} 7.75n {vdd} 7.79n 0)
XBWE wes we vdd 0 buf
VENS ens 0 PWL(0 0 8.70n 0 8.74n {vdd} 9.50n {vdd} 9.54n 0 10.70n 0 10.74n {vdd} 11.40n {vdd} 11.44n 0)
XBEN ens en vdd 0 buf wn=1.2u wp=2.4u

* blocks under test
XSD key sle w1 w2 sl slb bl1 bl1b bl2 bl2b vdd 0 sl_driver
XWD sel we wl vdd 0 wl_driver
XC wl bl1 bl1b bl2 bl2b sl slb ml dml vdd 0 tcam16t
* the other 79 cells of the word: 4 access gates of 0.2 um and ~1 fF of wire each
XWLG 0 wl 0 0 sg13_lv_nmos w=63.2u l=0.13u          ; 79 x 4 x 0.2 um access-gate load on WL
XCWL wl 0 cparasitic c=79f ; wire load (est.) word line over 79 more cells
* the other 17 rows of the column (word line low): bit-line junction and search-line gate loads
XR1 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR2 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR3 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR4 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR5 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR6 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR7 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR8 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR9 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR10 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR11 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR12 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR13 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR14 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR15 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR16 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
XR17 0 bl1 bl1b bl2 bl2b sl slb 0 0 vdd 0 tcam16t
* bench match line: 20 fF, precharge PMOS, 2 um footer
XCML ml 0 cparasitic c=20f ; wire load (est.) bench match line, 20 fF
XMPC ml en vdd vdd sg13_lv_pmos w=1.0u l=0.13u       ; bench precharge: 20 fF back to VDD in ~100 ps
XMFT dml en 0 0 sg13_lv_nmos w=2.0u l=0.13u          ; footer, 2 um as MN3 (DR9)

.ic v(xc.d1)=0 v(xc.d1b)={vdd} v(xc.d2)={vdd} v(xc.d2b)=0

.save v(vdd) v(xc.d1) v(xc.d2) v(ml) v(en) v(sl) v(slb) v(wl)
.control
tran 2p 11.6n
meas tran vd find v(vdd) at=1n
let vh = vd / 2
let v10 = 0.1 * vd
let v90 = 0.9 * vd
* expected stored (D1, D2) after each write: 0, 1, X, 0, X, 1, 0
let e1 = vector(7)
let e2 = vector(7)
compose e1 values 1 0 0 1 0 0 1
compose e2 values 0 1 0 0 0 1 0
let bad = 0
let k = 0
while k < 7
  let tc = (1.95 + k) * 1e-9
  meas tran a1 find v(xc.d1) at=$&tc
  meas tran a2 find v(xc.d2) at=$&tc
  if abs(a1 - e1[k] * vd) > 0.1 * vd
    let bad = bad + 1
  end
  if abs(a2 - e2[k] * vd) > 0.1 * vd
    let bad = bad + 1
  end
  let k = k + 1
end
let write_ok = (bad = 0)
meas tran t_en when v(en)=$&vh rise=1
meas tran t_ml when v(ml)=$&v10 fall=1 from=8.6n
let t_discharge_ps = (t_ml - t_en) * 1e12
meas tran ml_min min v(ml) from=10.6n to=11.4n
let ml_match_min_vdd = ml_min / vd
meas tran sl_rise trig v(sl) val=$&v10 rise=1 from=8.2n targ v(sl) val=$&v90 rise=1 from=8.2n
meas tran slb_fall trig v(slb) val=$&v90 fall=1 from=8.2n targ v(slb) val=$&v10 fall=1 from=8.2n
meas tran sl_fall trig v(sl) val=$&v90 fall=1 from=10.2n targ v(sl) val=$&v10 fall=1 from=10.2n
meas tran slb_rise trig v(slb) val=$&v10 rise=1 from=10.2n targ v(slb) val=$&v90 rise=1 from=10.2n
meas tran wl_rise trig v(wl) val=$&v10 rise=1 from=1.3n targ v(wl) val=$&v90 rise=1 from=1.3n
meas tran wl_fall trig v(wl) val=$&v90 fall=1 from=1.7n targ v(wl) val=$&v10 fall=1 from=1.7n
let sl_edge_ps = max(max(sl_rise, slb_fall), max(sl_fall, slb_rise)) * 1e12
let wl_rise_ps = wl_rise * 1e12
let wl_fall_ps = wl_fall * 1e12
echo "write_ok = $&write_ok"
echo "write_errors = $&bad"
echo "t_discharge_ps = $&t_discharge_ps"
echo "ml_match_min_vdd = $&ml_match_min_vdd"
echo "sl_edge_ps = $&sl_edge_ps"
echo "wl_rise_ps = $&wl_rise_ps"
echo "wl_fall_ps = $&wl_fall_ps"
.endc
