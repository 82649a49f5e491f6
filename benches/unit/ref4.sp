* decml unit bench: ref4 tap voltages, string current and VREF settling on the bank load (R11)
* The code bits come from PWL sources through buf gates (40 ps edges). VREF carries the bank: 64 of
* the segment's hold caps (cmim 6.3 x 6.3 um, ~60 fF) through closed hold switches (0.3 um NMOS, as
* ml_share's), as during a trim step with SLE low, plus the VREF wire. Steps: code 8 from the start,
* 8 -> 12 at 20 ns (the trim's second step, 4 codes), 12 -> 11 at 40 ns (one code down, three bits
* toggle), 11 -> 12 at 60 ns (one code up). A trim step leaves VREF ~12.9 ns from the code change to
* the read search's hold (4 cycles with SLE low, the first search, EVAL): each error is read there.
* Prints tap_K (V), tap_rel_K (per VDD), lsb_mv, i_string_ua, tau_ns (63% of the 4-code step),
* err_8to12_mv, err_12to11_mv, err_11to12_mv.
.include blocks/gates.sp
.include blocks/ref4.sp

* One hold cap of the bank with its switch (as the segment's and ml_share's).
.subckt ref4_bench_hold VREF HOLD VDD VSS
XMS VREF HOLD h VSS sg13_lv_nmos w=0.3u l=0.13u   ; as ml_share XMS
XCH h VSS cap_cmim w=6.3u l=6.3u                   ; as the segment's hold cap
XCW h VSS cparasitic c=5.25f                       ; wire load (est.) hold node, as the segment's
.ends ref4_bench_hold

VDD vdds 0 {vdd}
VDDR vddr 0 {vdd}                  ; the string's own supply, to read its current
VP3 p3 0 PWL(0 {vdd} 20n {vdd} 20.04n {vdd} 40n {vdd} 40.04n {vdd})
VP2 p2 0 PWL(0 0 20n 0 20.04n {vdd} 40n {vdd} 40.04n 0 60n 0 60.04n {vdd})
VP1 p1 0 PWL(0 0 40n 0 40.04n {vdd} 60n {vdd} 60.04n 0)
VP0 p0 0 PWL(0 0 40n 0 40.04n {vdd} 60n {vdd} 60.04n 0)
XB3 p3 code3 vdds 0 buf
XB2 p2 code2 vdds 0 buf
XB1 p1 code1 vdds 0 buf
XB0 p0 code0 vdds 0 buf
XBH vdds hold vdds 0 buf            ; hold switches closed (SLE low)

XR code3 code2 code1 code0 vref vddr 0 ref4

XH1 vref hold vdds 0 ref4_bench_hold
XH2 vref hold vdds 0 ref4_bench_hold
XH3 vref hold vdds 0 ref4_bench_hold
XH4 vref hold vdds 0 ref4_bench_hold
XH5 vref hold vdds 0 ref4_bench_hold
XH6 vref hold vdds 0 ref4_bench_hold
XH7 vref hold vdds 0 ref4_bench_hold
XH8 vref hold vdds 0 ref4_bench_hold
XH9 vref hold vdds 0 ref4_bench_hold
XH10 vref hold vdds 0 ref4_bench_hold
XH11 vref hold vdds 0 ref4_bench_hold
XH12 vref hold vdds 0 ref4_bench_hold
XH13 vref hold vdds 0 ref4_bench_hold
XH14 vref hold vdds 0 ref4_bench_hold
XH15 vref hold vdds 0 ref4_bench_hold
XH16 vref hold vdds 0 ref4_bench_hold
XH17 vref hold vdds 0 ref4_bench_hold
XH18 vref hold vdds 0 ref4_bench_hold
XH19 vref hold vdds 0 ref4_bench_hold
XH20 vref hold vdds 0 ref4_bench_hold
XH21 vref hold vdds 0 ref4_bench_hold
XH22 vref hold vdds 0 ref4_bench_hold
XH23 vref hold vdds 0 ref4_bench_hold
XH24 vref hold vdds 0 ref4_bench_hold
XH25 vref hold vdds 0 ref4_bench_hold
XH26 vref hold vdds 0 ref4_bench_hold
XH27 vref hold vdds 0 ref4_bench_hold
XH28 vref hold vdds 0 ref4_bench_hold
XH29 vref hold vdds 0 ref4_bench_hold
XH30 vref hold vdds 0 ref4_bench_hold
XH31 vref hold vdds 0 ref4_bench_hold
XH32 vref hold vdds 0 ref4_bench_hold
XH33 vref hold vdds 0 ref4_bench_hold
XH34 vref hold vdds 0 ref4_bench_hold
XH35 vref hold vdds 0 ref4_bench_hold
XH36 vref hold vdds 0 ref4_bench_hold
XH37 vref hold vdds 0 ref4_bench_hold
XH38 vref hold vdds 0 ref4_bench_hold
XH39 vref hold vdds 0 ref4_bench_hold
XH40 vref hold vdds 0 ref4_bench_hold
XH41 vref hold vdds 0 ref4_bench_hold
XH42 vref hold vdds 0 ref4_bench_hold
XH43 vref hold vdds 0 ref4_bench_hold
XH44 vref hold vdds 0 ref4_bench_hold
XH45 vref hold vdds 0 ref4_bench_hold
XH46 vref hold vdds 0 ref4_bench_hold
XH47 vref hold vdds 0 ref4_bench_hold
XH48 vref hold vdds 0 ref4_bench_hold
XH49 vref hold vdds 0 ref4_bench_hold
XH50 vref hold vdds 0 ref4_bench_hold
XH51 vref hold vdds 0 ref4_bench_hold
XH52 vref hold vdds 0 ref4_bench_hold
XH53 vref hold vdds 0 ref4_bench_hold
XH54 vref hold vdds 0 ref4_bench_hold
XH55 vref hold vdds 0 ref4_bench_hold
XH56 vref hold vdds 0 ref4_bench_hold
XH57 vref hold vdds 0 ref4_bench_hold
XH58 vref hold vdds 0 ref4_bench_hold
XH59 vref hold vdds 0 ref4_bench_hold
XH60 vref hold vdds 0 ref4_bench_hold
XH61 vref hold vdds 0 ref4_bench_hold
XH62 vref hold vdds 0 ref4_bench_hold
XH63 vref hold vdds 0 ref4_bench_hold
XH64 vref hold vdds 0 ref4_bench_hold
XCW1 vref 0 cparasitic c=150f      ; wire load (est.) bank VREF: ~600 um across four latch columns at ~0.2 fF/um, +25%

.option method=gear reltol=1e-4
.save v(vref) i(vddr) v(xr.t0) v(xr.t1) v(xr.t2) v(xr.t3) v(xr.t4) v(xr.t5) v(xr.t6) v(xr.t7)
+ v(xr.t8) v(xr.t9) v(xr.t10) v(xr.t11) v(xr.t12) v(xr.t13) v(xr.t14) v(xr.t15) v(vdds)
.control
set num_threads=1
tran 20p 80n
let k = 0
while k < 16
  let tk = v(xr.t$&k)
  let tv = tk[length(tk)-1]
  let tr = tv/v(vdds)[length(tk)-1]
  echo "tap_$&k = $&tv"
  echo "tap_rel_$&k = $&tr"
  let k = k + 1
end
let lsb = 1000*(v(xr.t15)[length(vref)-1] - v(xr.t0)[length(vref)-1])/15
echo "lsb_mv = $&lsb"
let istr = -1e6*i(vddr)[length(vref)-1]
echo "i_string_ua = $&istr"
meas tran v8 find v(vref) at=19.9n
meas tran t12 find v(xr.t12) at=39.9n
let v63 = v8 + 0.632*(t12 - v8)
meas tran t63 when v(vref)=$&v63 rise=1 td=20n
let tau = 1e9*(t63 - 20.04n)
echo "tau_ns = $&tau"
meas tran va find v(vref) at=32.9n
meas tran vb find v(vref) at=52.9n
meas tran tb find v(xr.t11) at=52.9n
meas tran vc find v(vref) at=72.9n
meas tran tc find v(xr.t12) at=72.9n
let e1 = 1000*abs(va - t12)
let e2 = 1000*abs(vb - tb)
let e3 = 1000*abs(vc - tc)
echo "err_8to12_mv = $&e1"
echo "err_12to11_mv = $&e2"
echo "err_11to12_mv = $&e3"
.endc
