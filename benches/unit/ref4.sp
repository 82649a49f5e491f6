* decml unit bench: ref4 tap voltages, string current and VREF settling on the bank load
* The code bits come from PWL sources through buf gates (40 ps edges). VREF carries the bank:
* 64 hold caps (~20 fF cmim each) through closed hold switches, as during a trim step with SLE
* low, plus the VREF wire. Steps: code 0 -> 8 at 10 ns (the first trim step, 8 codes), 8 -> 7 at
* 80 ns (one code down, every bit toggles), 7 -> 8 at 150 ns (one code up). Each settles for
* 40 ns (a trim step: 16 cycles of 2.5 ns) before it is read against its tap.
* Prints tap_K (V), tap_rel_K (per VDD), lsb_mv, i_string_ua, err_*_mv, settle_*_ns.
.include blocks/gates.sp
.include blocks/ref4.sp

* One hold cap of the bank with its switch (as in ml_share: NMOS at < 0.4 V of signal).
.subckt ref4_bench_hold VREF HOLD VDD VSS
XMS VREF HOLD h VSS sg13_lv_nmos w=0.6u l=0.13u   ; hold switch estimate, 2x unit
XCH h VSS cap_cmim w=3.65u l=3.65u                 ; hold cap ~20 fF
.ends ref4_bench_hold

VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}                  ; the string's own supply, to read its current
VP3 p3 0 PWL(0 0 10n 0 10.04n {vdd} 80n {vdd} 80.04n 0 150n 0 150.04n {vdd})
VP2 p2 0 PWL(0 0 80n 0 80.04n {vdd} 150n {vdd} 150.04n 0)
VP1 p1 0 PWL(0 0 80n 0 80.04n {vdd} 150n {vdd} 150.04n 0)
VP0 p0 0 PWL(0 0 80n 0 80.04n {vdd} 150n {vdd} 150.04n 0)
XB3 p3 code3 vdd 0 buf
XB2 p2 code2 vdd 0 buf
XB1 p1 code1 vdd 0 buf
XB0 p0 code0 vdd 0 buf
XBH vdd hold vdd 0 buf             ; hold switches closed (SLE low)

XR code3 code2 code1 code0 vref vddr 0 ref4

XH1 vref hold vdd 0 ref4_bench_hold
XH2 vref hold vdd 0 ref4_bench_hold
XH3 vref hold vdd 0 ref4_bench_hold
XH4 vref hold vdd 0 ref4_bench_hold
XH5 vref hold vdd 0 ref4_bench_hold
XH6 vref hold vdd 0 ref4_bench_hold
XH7 vref hold vdd 0 ref4_bench_hold
XH8 vref hold vdd 0 ref4_bench_hold
XH9 vref hold vdd 0 ref4_bench_hold
XH10 vref hold vdd 0 ref4_bench_hold
XH11 vref hold vdd 0 ref4_bench_hold
XH12 vref hold vdd 0 ref4_bench_hold
XH13 vref hold vdd 0 ref4_bench_hold
XH14 vref hold vdd 0 ref4_bench_hold
XH15 vref hold vdd 0 ref4_bench_hold
XH16 vref hold vdd 0 ref4_bench_hold
XH17 vref hold vdd 0 ref4_bench_hold
XH18 vref hold vdd 0 ref4_bench_hold
XH19 vref hold vdd 0 ref4_bench_hold
XH20 vref hold vdd 0 ref4_bench_hold
XH21 vref hold vdd 0 ref4_bench_hold
XH22 vref hold vdd 0 ref4_bench_hold
XH23 vref hold vdd 0 ref4_bench_hold
XH24 vref hold vdd 0 ref4_bench_hold
XH25 vref hold vdd 0 ref4_bench_hold
XH26 vref hold vdd 0 ref4_bench_hold
XH27 vref hold vdd 0 ref4_bench_hold
XH28 vref hold vdd 0 ref4_bench_hold
XH29 vref hold vdd 0 ref4_bench_hold
XH30 vref hold vdd 0 ref4_bench_hold
XH31 vref hold vdd 0 ref4_bench_hold
XH32 vref hold vdd 0 ref4_bench_hold
XH33 vref hold vdd 0 ref4_bench_hold
XH34 vref hold vdd 0 ref4_bench_hold
XH35 vref hold vdd 0 ref4_bench_hold
XH36 vref hold vdd 0 ref4_bench_hold
XH37 vref hold vdd 0 ref4_bench_hold
XH38 vref hold vdd 0 ref4_bench_hold
XH39 vref hold vdd 0 ref4_bench_hold
XH40 vref hold vdd 0 ref4_bench_hold
XH41 vref hold vdd 0 ref4_bench_hold
XH42 vref hold vdd 0 ref4_bench_hold
XH43 vref hold vdd 0 ref4_bench_hold
XH44 vref hold vdd 0 ref4_bench_hold
XH45 vref hold vdd 0 ref4_bench_hold
XH46 vref hold vdd 0 ref4_bench_hold
XH47 vref hold vdd 0 ref4_bench_hold
XH48 vref hold vdd 0 ref4_bench_hold
XH49 vref hold vdd 0 ref4_bench_hold
XH50 vref hold vdd 0 ref4_bench_hold
XH51 vref hold vdd 0 ref4_bench_hold
XH52 vref hold vdd 0 ref4_bench_hold
XH53 vref hold vdd 0 ref4_bench_hold
XH54 vref hold vdd 0 ref4_bench_hold
XH55 vref hold vdd 0 ref4_bench_hold
XH56 vref hold vdd 0 ref4_bench_hold
XH57 vref hold vdd 0 ref4_bench_hold
XH58 vref hold vdd 0 ref4_bench_hold
XH59 vref hold vdd 0 ref4_bench_hold
XH60 vref hold vdd 0 ref4_bench_hold
XH61 vref hold vdd 0 ref4_bench_hold
XH62 vref hold vdd 0 ref4_bench_hold
XH63 vref hold vdd 0 ref4_bench_hold
XH64 vref hold vdd 0 ref4_bench_hold
XCW1 vref 0 cparasitic c=300f      ; wire load (est.): bank VREF line across 64 latches

.option method=gear reltol=1e-4
.save v(vref) i(vddr) v(xr.t0) v(xr.t1) v(xr.t2) v(xr.t3) v(xr.t4) v(xr.t5) v(xr.t6) v(xr.t7)
+ v(xr.t8) v(xr.t9) v(xr.t10) v(xr.t11) v(xr.t12) v(xr.t13) v(xr.t14) v(xr.t15) v(vdd)
.control
tran 20p 220n
let k = 0
while k < 16
  let tk = v(xr.t$&k)
  let tv = tk[length(tk)-1]
  let tr = tv/v(vdd)[length(tk)-1]
  echo "tap_$&k = $&tv"
  echo "tap_rel_$&k = $&tr"
  let k = k + 1
end
let lsb = 1000*(v(xr.t15)[length(vref)-1] - v(xr.t0)[length(vref)-1])/15
echo "lsb_mv = $&lsb"
let istr = -1e6*i(vddr)[length(vref)-1]
echo "i_string_ua = $&istr"
meas tran va8 find v(vref) at=50n
meas tran ta8 find v(xr.t8) at=50n
meas tran va7 find v(vref) at=120n
meas tran ta7 find v(xr.t7) at=120n
meas tran vb8 find v(vref) at=190n
meas tran tb8 find v(xr.t8) at=190n
let e1 = 1000*abs(va8 - ta8)
let e2 = 1000*abs(va7 - ta7)
let e3 = 1000*abs(vb8 - tb8)
echo "err_0to8_40ns_mv = $&e1"
echo "err_8to7_40ns_mv = $&e2"
echo "err_7to8_40ns_mv = $&e3"
let lo = ta8 - 1m
meas tran s1 when v(vref)=$&lo rise=last from=10n to=80n
let hi = ta7 + 1m
meas tran s2 when v(vref)=$&hi fall=last from=80n to=150n
let lo = tb8 - 1m
meas tran s3 when v(vref)=$&lo rise=last from=150n to=220n
let s1 = 1e9*(s1 - 10n)
let s2 = 1e9*(s2 - 80n)
let s3 = 1e9*(s3 - 150n)
echo "settle_0to8_ns = $&s1"
echo "settle_8to7_ns = $&s2"
echo "settle_7to8_ns = $&s3"
.endc
