* decml unit bench: sense latch alone (schematic): input offset, delay against input, input cap
* Each trial: the inputs are set through their switches, which open 0.3 ns before SAE as the
* segment's hold switch opens at EN; then SAE rises and the decision is read.
.include blocks/gates.sp
.include blocks/ml_share.sp
.include blocks/sense_latch.sp
.param vcm=0.30 vdiff=0
.option method=gear reltol=1e-4
.option sparse                                               ; KLU stops the operating point of 19 of 30 samples at ss_cold

VDD vd 0 {vdd}                                               ; core supply (node vd: see segment_tb)
VDDML vddml 0 {vdd}

* INP: ML_b-like. ML_b with its cells (cmim stands for their junctions and wire) joined to an
* ML_a-like node through a share device as in ml_share; set through a bench switch
VP vps 0 {vcm+vdiff}
XMSP vps gsw mla_b 0 sg13_lv_nmos w=1u l=0.13u              ; bench switch: sets ML_a/ML_b, opens before SAE
XCA mla_b 0 cap_cmim w=2.83u l=2.83u                        ; ~12 fF: C(ML_a) (est.)
XMSH mla_b vd inp 0 sg13_lv_nmos w=2u l=0.13u               ; share device MN1, gate high, near cut-off at V0
XCB inp 0 cap_cmim w=3.46u l=3.46u                          ; ~18 fF: C(ML_b) but the latch (est.)
* INN: VREFH-like. VREF through ref4's impedance and the bank wire, the hold switch, the hold cap
VN vns 0 {vcm}
XRV vns vref 0 rppd w=0.5u l=7.5u                           ; ~4 kOhm: ref4 tap + mux output impedance
XCV vref 0 cparasitic c=30f ; wire load (est.) bank VREF wire near the latch
XMHS vref gsw inn 0 sg13_lv_nmos w=0.3u l=0.13u             ; hold switch, as in ml_share
XCH inn 0 cap_cmim w=6.3u l=6.3u                            ; hold cap, as in segment
XCWH inn 0 cparasitic c=5.25f ; wire load (est.) hold node, as the drawn segment's

* switch gate and SAE: PWL into gates for real edges; SAE through an SAE-like driver
VGS gss 0 PWL(0 {vdd} 2.3n {vdd} 2.34n 0)
XBGS gss gsw vd 0 buf
VSA sas 0 PWL(0 0 2.6n 0 2.64n {vdd})
XBSA sas sae vd 0 buf wn=1u wp=3u

XDUT inp inn sae match miss vd 0 sense_latch

* loads as in the word: MATCH into the next segment's enable gate (nand2 with EN0, then the
* inverter that drives that segment's EN_IN), MISS into a NOR5 input
XLG match vd lenb vd 0 nand2 wn=1.2u wp=1.2u                ; word's enable gate for the next segment
XLGD lenb len vd 0 inv wn=1.5u wp=3u
XLD len lmla lmlb ldml lsae vref lvrefh 0 vddml vd 0 ml_share
XLCA lmla 0 cparasitic c=12f ; next segment ML_a (est.)
XLCB lmlb 0 cparasitic c=18f ; next segment ML_b (est.)
XLCH lvrefh 0 cparasitic c=39f ; next segment hold cap (est.)
XCLM match 0 cparasitic c=8f ; wire load (est.) MATCH to the enable gate
XLNI miss lnx vd 0 inv wn=1u wp=4u                          ; NOR5 input (1 um NMOS, 4 um stack PMOS)
XLX miss 0 cparasitic c=10f ; wire load (est.) MISS to the word's NOR5

* input capacitance while SAE is low (the share): a second latch, INP from an AC source
VCI cin 0 DC {vcm} AC 1
VCN cinn 0 {vcm}
XCIN cin cinn 0 cm cx vd 0 sense_latch

.save v(vd) v(sae) v(match) v(miss) v(inp) v(inn) i(vci)

.control
set num_threads=1
* vectors of the search live in the const plot; each tran's measures in its own
setplot const
let tread = 3.4e-9
let lo = -0.05
let hi = 0.05
let n = 0
* bisection for the offset: INP - INN at which MATCH and MISS swap (MATCH: INP above)
while n < 13
  let mid = (lo + hi)/2
  alterparam vdiff = $&mid
  reset
  tran 5p 3.5n 0 5p
  meas tran vddv find v(vd) at=1n
  let half = 0.5*vddv
  meas tran mt find v(match) at=$&const.tread
  let r = mt gt half
  set rs = "$&r"
  setplot const
  if $rs = 1
    let hi = mid
  else
    let lo = mid
  end
  let n = n + 1
end
let off = (lo + hi)/2
* the offset as the latch sees it: INP - INN just before SAE, at the switching point
alterparam vdiff = $&off
reset
tran 5p 3.5n 0 5p
meas tran vp0 find v(inp) at=2.6n
meas tran vn0 find v(inn) at=2.6n
let dvin = vp0 - vn0
set dvstr = "$&dvin"
setplot const
let latch_offset_mv = 1000*$dvstr
echo "latch_offset_mv = $&latch_offset_mv"
* delay SAE 50% to MATCH or MISS 50% at inputs beyond the offset, both signs; the worse is kept
let dvs = vector(4)
let dvs[0] = 0.010
let dvs[1] = 0.020
let dvs[2] = 0.050
let dvs[3] = 0.100
let tl = vector(4)
let j = 0
while j < 4
  let tw = 0
  let sg = 1
  while sg > -2
    let vin = off + sg*dvs[j]
    alterparam vdiff = $&vin
    reset
    tran 5p 3.5n 0 5p
    meas tran vddv find v(vd) at=1n
    let half = 0.5*vddv
    meas tran ts when v(sae)=$&half rise=1
    if const.sg > 0
      meas tran to when v(match)=$&half rise=1
    else
      meas tran to when v(miss)=$&half rise=1
    end
    let d = to - ts
    set ds = "$&d"
    setplot const
    if $ds > tw
      let tw = $ds
    end
    let sg = sg - 2
  end
  let tl[j] = 1e12*tw
  let j = j + 1
end
let t_latch_10mv_ps = tl[0]
let t_latch_20mv_ps = tl[1]
let t_latch_50mv_ps = tl[2]
let t_latch_100mv_ps = tl[3]
echo "t_latch_10mv_ps = $&t_latch_10mv_ps"
echo "t_latch_20mv_ps = $&t_latch_20mv_ps"
echo "t_latch_50mv_ps = $&t_latch_50mv_ps"
echo "t_latch_100mv_ps = $&t_latch_100mv_ps"
* input cap at the common mode, latch reset (SAE low)
ac lin 1 100meg 100meg
let cin_ff = 1e15*abs(imag(i(vci)))/(2*3.14159265*1e8)
echo "latch_cin_ff = $&cin_ff"
.endc
.end
