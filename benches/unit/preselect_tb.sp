* decml unit bench: the SLE pin, the macro's SLE tree, the key latches, the pre-select and EN0 (schematic)
* One word's pre-select (16 psel cells, tree, EVAL gating) on 16 psl_driver columns, one segment
* column on an sl_driver, 63 more sl_drivers as the key latches' clock load, the timing block and
* the SLE tree (blocks/sle_tree.sp), all from one SLE pin. The pin is driven by a 50 ps edge
* through 200 Ohm (a host's clock buffer); every time is taken at the pin (R19). Each pre-select
* column is loaded as 18 rows: the cell under test and 17 rows of psel AOI gates, access-gate
* junctions and 0.5 fF a row of wire. The segment column (sls/slbs) carries a full 18-row load:
* 0.4 um compare gates and 0.5 fF of wire a row on SL and SLB. The word line is written through a
* wl_driver loaded as 80 cells; EVALB carries the EN gating of 16 more words and 40 fF of wire,
* EN0 two segments' EN_IN gates (~7 um each), PS_MISS a NOR5 input, CCK 16 more words' capture
* inverters. Keys come from PWL sources through 2 kOhm (as the word bench's), each changing tsu
* before its SLE rise (the datasheet's set-up; .param tsu).
* Stored (bit 15..0): 010101010X010101  (bit 6 don't care).
* Searches, the SLE pin rising at 1.5, 4.0, 6.5, 9.0 ns (cycle 2.5 ns, high 1.6 ns): S1 every cared
* bit flipped (pre-select miss); S2 full match, 15 columns turn from mismatch to match; S3 bit 3
* miss; S4 full match again, bit 3 alone turning. The don't-care key toggles; the segment column's
* key toggles every search.
* Prints, over S2..S4: eval_margin_ps (EVALB 50% fall minus the latest of the last PS_MATCH and
* !PS_MATCH 50% crossings - the PS_MISS gate's and the EN0 gate's inputs - and the segment column's
* later SL/SLB 50% crossing), sl_margin_ps (the same over the
* search line alone), ps_setup_ps (pin 50% rise minus the last PS_MATCH or !PS_MATCH crossing), t_sle_to_eval_ps
* and t_sle_to_en0_ps (pin 50% rise to EVALB 50% fall and to EN0 50% rise, S2 and S4),
* ps_miss_on_match_vdd (S2, S4) and en0_on_miss_vdd (S1, S3) from the SLE rise to 1.6 ns after it,
* search_ok (EN0 up on S2 and S4, PS_MISS up on S1 and S3), meas_ok (every measure ran),
* sl_edge_ps (pre-select column 3), key_setup_ps (pin 50% rise minus the key's 50% edge at column
* 3, S3), t_key_to_ps_match_ps (the later of the key's 50% at column 3 and the latches' opening to the
* last PS_MATCH or !PS_MATCH crossing, worst of S2..S4), t_sle_fall_to_eval_ps (pin 50% fall to EVALB 50% rise, S2), t_open_ps and t_close_ps
* (pin 50% fall to KCKP 50% fall, pin 50% rise to KCKP 50% rise: the pre-select latches' branch),
* t_close_to_en0_ps (KCKP 50% rise to EN0 50% rise: > 0 when those latches close before
* evaluation starts), t_open_seg_ps and t_close_seg_ps (the same for KCK, the segment columns'
* branch) and sle_pin_cin_ff (charge into the pin over its rise, over VDD, with 5 fF of wire).
.include blocks/gates.sp
.include blocks/sl_driver.sp
.include blocks/psl_driver.sp
.include blocks/wl_driver.sp
.include blocks/preselect.sp
.include blocks/timing.sp
.include blocks/sle_tree.sp
.option method=gear reltol=1e-4
.param tsu=0.75n

VDD vd 0 {vdd}
VSLE sles 0 PWL(0 0 1.50n 0 1.55n {vdd} 3.10n {vdd} 3.15n 0 4.00n 0 4.05n {vdd} 5.60n {vdd} 5.65n 0 6.50n 0 6.55n {vdd} 8.10n {vdd} 8.15n 0 9.00n 0 9.05n {vdd} 10.60n {vdd} 10.65n 0)
RSLE sles sle_pin 200                            ; the host's clock buffer: 200 Ohm, 50 ps edge
XCSP sle_pin 0 cparasitic c=5f                   ; wire load (est.) pin to the two first stages
XTR sle_pin kck kckp cck vd 0 sle_tree
XTM sle_pin eval evalb vd 0 timing
XCKL cck ckl vd 0 inv wn=4.8u wp=9.6u           ; load: 16 more words' capture inverters (0.3/0.6 um each)
XCKO ckl 0 cparasitic c=10f
VSELS sels 0 {vdd}
XBSEL sels sel vd 0 buf
VWES wes 0 PWL(0 0 0.30n 0 0.34n {vdd} 0.80n {vdd} 0.84n 0)
XBWE wes we vd 0 buf
XWD sel we wl vd 0 wl_driver
XWLG 0 wl 0 0 sg13_lv_nmos w=51.2u l=0.13u          ; load: 64 more cells x 4 access gates of 0.2 um
XCWL wl 0 cparasitic c=64f ; wire load (est.) word line over 64 more cells

* pre-select column 0: stored 1
VK0 k0s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK0 k0s k0 2k
VW1_0 w1_0s 0 {0*vdd}
XBW1_0 w1_0s w1_0 vd 0 buf
VW2_0 w2_0s 0 {1*vdd}
XBW2_0 w2_0s w2_0 vd 0 buf
XSD0 k0 kckp w1_0 w2_0 sl_0 slb_0 bl1_0 bl1b_0 bl2_0 bl2b_0 vd 0 psl_driver
XLslN0 0 sl_0 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP0 vd sl_0 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl0 sl_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN0 0 slb_0 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP0 vd slb_0 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb0 slb_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_0 bl1_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_0 bl1_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_0 bl1b_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_0 bl1b_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_0 bl2_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_0 bl2_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_0 bl2b_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_0 bl2b_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 1: stored 0
VK1 k1s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK1 k1s k1 2k
VW1_1 w1_1s 0 {1*vdd}
XBW1_1 w1_1s w1_1 vd 0 buf
VW2_1 w2_1s 0 {0*vdd}
XBW2_1 w2_1s w2_1 vd 0 buf
XSD1 k1 kckp w1_1 w2_1 sl_1 slb_1 bl1_1 bl1b_1 bl2_1 bl2b_1 vd 0 psl_driver
XLslN1 0 sl_1 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP1 vd sl_1 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl1 sl_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN1 0 slb_1 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP1 vd slb_1 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb1 slb_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_1 bl1_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_1 bl1_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_1 bl1b_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_1 bl1b_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_1 bl2_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_1 bl2_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_1 bl2b_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_1 bl2b_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 2: stored 1
VK2 k2s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK2 k2s k2 2k
VW1_2 w1_2s 0 {0*vdd}
XBW1_2 w1_2s w1_2 vd 0 buf
VW2_2 w2_2s 0 {1*vdd}
XBW2_2 w2_2s w2_2 vd 0 buf
XSD2 k2 kckp w1_2 w2_2 sl_2 slb_2 bl1_2 bl1b_2 bl2_2 bl2b_2 vd 0 psl_driver
XLslN2 0 sl_2 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP2 vd sl_2 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl2 sl_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN2 0 slb_2 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP2 vd slb_2 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb2 slb_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_2 bl1_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_2 bl1_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_2 bl1b_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_2 bl1b_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_2 bl2_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_2 bl2_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_2 bl2b_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_2 bl2b_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 3: stored 0
VK3 k3s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd} {6.5n-tsu} {0*vdd} {6.5n-tsu+50p} {1*vdd} {9.0n-tsu} {1*vdd} {9.0n-tsu+50p} {0*vdd})
RK3 k3s k3 2k
VW1_3 w1_3s 0 {1*vdd}
XBW1_3 w1_3s w1_3 vd 0 buf
VW2_3 w2_3s 0 {0*vdd}
XBW2_3 w2_3s w2_3 vd 0 buf
XSD3 k3 kckp w1_3 w2_3 sl_3 slb_3 bl1_3 bl1b_3 bl2_3 bl2b_3 vd 0 psl_driver
XLslN3 0 sl_3 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP3 vd sl_3 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl3 sl_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN3 0 slb_3 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP3 vd slb_3 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb3 slb_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_3 bl1_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_3 bl1_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_3 bl1b_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_3 bl1b_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_3 bl2_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_3 bl2_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_3 bl2b_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_3 bl2b_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 4: stored 1
VK4 k4s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK4 k4s k4 2k
VW1_4 w1_4s 0 {0*vdd}
XBW1_4 w1_4s w1_4 vd 0 buf
VW2_4 w2_4s 0 {1*vdd}
XBW2_4 w2_4s w2_4 vd 0 buf
XSD4 k4 kckp w1_4 w2_4 sl_4 slb_4 bl1_4 bl1b_4 bl2_4 bl2b_4 vd 0 psl_driver
XLslN4 0 sl_4 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP4 vd sl_4 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl4 sl_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN4 0 slb_4 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP4 vd slb_4 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb4 slb_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_4 bl1_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_4 bl1_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_4 bl1b_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_4 bl1b_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_4 bl2_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_4 bl2_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_4 bl2b_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_4 bl2b_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 5: stored 0
VK5 k5s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK5 k5s k5 2k
VW1_5 w1_5s 0 {1*vdd}
XBW1_5 w1_5s w1_5 vd 0 buf
VW2_5 w2_5s 0 {0*vdd}
XBW2_5 w2_5s w2_5 vd 0 buf
XSD5 k5 kckp w1_5 w2_5 sl_5 slb_5 bl1_5 bl1b_5 bl2_5 bl2b_5 vd 0 psl_driver
XLslN5 0 sl_5 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP5 vd sl_5 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl5 sl_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN5 0 slb_5 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP5 vd slb_5 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb5 slb_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_5 bl1_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_5 bl1_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_5 bl1b_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_5 bl1b_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_5 bl2_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_5 bl2_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_5 bl2b_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_5 bl2b_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 6: stored X
VK6 k6s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd} {9.0n-tsu} {1*vdd} {9.0n-tsu+50p} {0*vdd})
RK6 k6s k6 2k
VW1_6 w1_6s 0 {0*vdd}
XBW1_6 w1_6s w1_6 vd 0 buf
VW2_6 w2_6s 0 {0*vdd}
XBW2_6 w2_6s w2_6 vd 0 buf
XSD6 k6 kckp w1_6 w2_6 sl_6 slb_6 bl1_6 bl1b_6 bl2_6 bl2b_6 vd 0 psl_driver
XLslN6 0 sl_6 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP6 vd sl_6 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl6 sl_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN6 0 slb_6 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP6 vd slb_6 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb6 slb_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_6 bl1_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_6 bl1_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_6 bl1b_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_6 bl1b_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_6 bl2_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_6 bl2_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_6 bl2b_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_6 bl2b_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 7: stored 0
VK7 k7s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK7 k7s k7 2k
VW1_7 w1_7s 0 {1*vdd}
XBW1_7 w1_7s w1_7 vd 0 buf
VW2_7 w2_7s 0 {0*vdd}
XBW2_7 w2_7s w2_7 vd 0 buf
XSD7 k7 kckp w1_7 w2_7 sl_7 slb_7 bl1_7 bl1b_7 bl2_7 bl2b_7 vd 0 psl_driver
XLslN7 0 sl_7 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP7 vd sl_7 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl7 sl_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN7 0 slb_7 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP7 vd slb_7 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb7 slb_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_7 bl1_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_7 bl1_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_7 bl1b_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_7 bl1b_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_7 bl2_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_7 bl2_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_7 bl2b_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_7 bl2b_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 8: stored 1
VK8 k8s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK8 k8s k8 2k
VW1_8 w1_8s 0 {0*vdd}
XBW1_8 w1_8s w1_8 vd 0 buf
VW2_8 w2_8s 0 {1*vdd}
XBW2_8 w2_8s w2_8 vd 0 buf
XSD8 k8 kckp w1_8 w2_8 sl_8 slb_8 bl1_8 bl1b_8 bl2_8 bl2b_8 vd 0 psl_driver
XLslN8 0 sl_8 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP8 vd sl_8 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl8 sl_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN8 0 slb_8 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP8 vd slb_8 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb8 slb_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_8 bl1_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_8 bl1_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_8 bl1b_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_8 bl1b_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_8 bl2_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_8 bl2_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_8 bl2b_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_8 bl2b_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 9: stored 0
VK9 k9s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK9 k9s k9 2k
VW1_9 w1_9s 0 {1*vdd}
XBW1_9 w1_9s w1_9 vd 0 buf
VW2_9 w2_9s 0 {0*vdd}
XBW2_9 w2_9s w2_9 vd 0 buf
XSD9 k9 kckp w1_9 w2_9 sl_9 slb_9 bl1_9 bl1b_9 bl2_9 bl2b_9 vd 0 psl_driver
XLslN9 0 sl_9 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP9 vd sl_9 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl9 sl_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN9 0 slb_9 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP9 vd slb_9 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb9 slb_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_9 bl1_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_9 bl1_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_9 bl1b_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_9 bl1b_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_9 bl2_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_9 bl2_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_9 bl2b_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_9 bl2b_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 10: stored 1
VK10 k10s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK10 k10s k10 2k
VW1_10 w1_10s 0 {0*vdd}
XBW1_10 w1_10s w1_10 vd 0 buf
VW2_10 w2_10s 0 {1*vdd}
XBW2_10 w2_10s w2_10 vd 0 buf
XSD10 k10 kckp w1_10 w2_10 sl_10 slb_10 bl1_10 bl1b_10 bl2_10 bl2b_10 vd 0 psl_driver
XLslN10 0 sl_10 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP10 vd sl_10 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl10 sl_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN10 0 slb_10 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP10 vd slb_10 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb10 slb_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_10 bl1_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_10 bl1_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_10 bl1b_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_10 bl1b_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_10 bl2_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_10 bl2_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_10 bl2b_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_10 bl2b_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 11: stored 0
VK11 k11s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK11 k11s k11 2k
VW1_11 w1_11s 0 {1*vdd}
XBW1_11 w1_11s w1_11 vd 0 buf
VW2_11 w2_11s 0 {0*vdd}
XBW2_11 w2_11s w2_11 vd 0 buf
XSD11 k11 kckp w1_11 w2_11 sl_11 slb_11 bl1_11 bl1b_11 bl2_11 bl2b_11 vd 0 psl_driver
XLslN11 0 sl_11 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP11 vd sl_11 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl11 sl_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN11 0 slb_11 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP11 vd slb_11 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb11 slb_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_11 bl1_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_11 bl1_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_11 bl1b_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_11 bl1b_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_11 bl2_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_11 bl2_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_11 bl2b_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_11 bl2b_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 12: stored 1
VK12 k12s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK12 k12s k12 2k
VW1_12 w1_12s 0 {0*vdd}
XBW1_12 w1_12s w1_12 vd 0 buf
VW2_12 w2_12s 0 {1*vdd}
XBW2_12 w2_12s w2_12 vd 0 buf
XSD12 k12 kckp w1_12 w2_12 sl_12 slb_12 bl1_12 bl1b_12 bl2_12 bl2b_12 vd 0 psl_driver
XLslN12 0 sl_12 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP12 vd sl_12 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl12 sl_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN12 0 slb_12 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP12 vd slb_12 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb12 slb_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_12 bl1_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_12 bl1_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_12 bl1b_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_12 bl1b_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_12 bl2_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_12 bl2_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_12 bl2b_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_12 bl2b_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 13: stored 0
VK13 k13s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK13 k13s k13 2k
VW1_13 w1_13s 0 {1*vdd}
XBW1_13 w1_13s w1_13 vd 0 buf
VW2_13 w2_13s 0 {0*vdd}
XBW2_13 w2_13s w2_13 vd 0 buf
XSD13 k13 kckp w1_13 w2_13 sl_13 slb_13 bl1_13 bl1b_13 bl2_13 bl2b_13 vd 0 psl_driver
XLslN13 0 sl_13 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP13 vd sl_13 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl13 sl_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN13 0 slb_13 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP13 vd slb_13 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb13 slb_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_13 bl1_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_13 bl1_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_13 bl1b_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_13 bl1b_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_13 bl2_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_13 bl2_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_13 bl2b_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_13 bl2b_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 14: stored 1
VK14 k14s 0 PWL(0 {0*vdd} {4.0n-tsu} {0*vdd} {4.0n-tsu+50p} {1*vdd})
RK14 k14s k14 2k
VW1_14 w1_14s 0 {0*vdd}
XBW1_14 w1_14s w1_14 vd 0 buf
VW2_14 w2_14s 0 {1*vdd}
XBW2_14 w2_14s w2_14 vd 0 buf
XSD14 k14 kckp w1_14 w2_14 sl_14 slb_14 bl1_14 bl1b_14 bl2_14 bl2b_14 vd 0 psl_driver
XLslN14 0 sl_14 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP14 vd sl_14 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl14 sl_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN14 0 slb_14 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP14 vd slb_14 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb14 slb_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_14 bl1_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_14 bl1_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_14 bl1b_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_14 bl1b_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_14 bl2_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_14 bl2_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_14 bl2b_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_14 bl2b_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* pre-select column 15: stored 0
VK15 k15s 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd})
RK15 k15s k15 2k
VW1_15 w1_15s 0 {1*vdd}
XBW1_15 w1_15s w1_15 vd 0 buf
VW2_15 w2_15s 0 {0*vdd}
XBW2_15 w2_15s w2_15 vd 0 buf
XSD15 k15 kckp w1_15 w2_15 sl_15 slb_15 bl1_15 bl1b_15 bl2_15 bl2b_15 vd 0 psl_driver
XLslN15 0 sl_15 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslP15 vd sl_15 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl15 sl_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN15 0 slb_15 0 0 sg13_lv_nmos w=10.2u l=0.13u    ; load: 17 rows of 0.6 um AOI NMOS gates
XLslbP15 vd slb_15 vd vd sg13_lv_pmos w=17u l=0.13u   ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb15 slb_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_15 bl1_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_15 bl1_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_15 bl1b_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_15 bl1b_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_15 bl2_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_15 bl2_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_15 bl2b_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_15 bl2b_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* segment column (sl_driver): key toggles every search, tsu before the SLE rise
VKS kss 0 PWL(0 {1*vdd} {4.0n-tsu} {1*vdd} {4.0n-tsu+50p} {0*vdd} {6.5n-tsu} {0*vdd} {6.5n-tsu+50p} {1*vdd} {9.0n-tsu} {1*vdd} {9.0n-tsu+50p} {0*vdd})
RKS kss ks 2k
XSDS ks kck 0 0 sls slbs bls1 bls1b bls2 bls2b vd 0 sl_driver
XLsls 0 sls 0 0 sg13_lv_nmos w=7.2u l=0.13u       ; load: 18 rows of 0.4 um compare gates (tcam16t XMS1/XMS2)
XCsls sls 0 cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
XLslbs 0 slbs 0 0 sg13_lv_nmos w=7.2u l=0.13u       ; load: 18 rows of 0.4 um compare gates (tcam16t XMS1/XMS2)
XCslbs slbs 0 cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
XLbls1 bls1 0 0 0 sg13_lv_nmos w=3.6u l=0.13u        ; load: 18 rows of 0.2 um access-gate junctions
XCbls1 bls1 0 cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
XLbls1b bls1b 0 0 0 sg13_lv_nmos w=3.6u l=0.13u        ; load: 18 rows of 0.2 um access-gate junctions
XCbls1b bls1b 0 cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
XLbls2 bls2 0 0 0 sg13_lv_nmos w=3.6u l=0.13u        ; load: 18 rows of 0.2 um access-gate junctions
XCbls2 bls2 0 cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
XLbls2b bls2b 0 0 0 sg13_lv_nmos w=3.6u l=0.13u        ; load: 18 rows of 0.2 um access-gate junctions
XCbls2b bls2b 0 cparasitic c=9f ; wire load (est.) 18 rows x 0.5 fF
* 63 more segment columns' key latches on KCK (key held low, search lines loaded as a column)
XSDL0 0 kck 0 0 sll0 slbl0 bll0a bll0b bll0c bll0d vd 0 sl_driver
XSDL1 0 kck 0 0 sll1 slbl1 bll1a bll1b bll1c bll1d vd 0 sl_driver
XSDL2 0 kck 0 0 sll2 slbl2 bll2a bll2b bll2c bll2d vd 0 sl_driver
XSDL3 0 kck 0 0 sll3 slbl3 bll3a bll3b bll3c bll3d vd 0 sl_driver
XSDL4 0 kck 0 0 sll4 slbl4 bll4a bll4b bll4c bll4d vd 0 sl_driver
XSDL5 0 kck 0 0 sll5 slbl5 bll5a bll5b bll5c bll5d vd 0 sl_driver
XSDL6 0 kck 0 0 sll6 slbl6 bll6a bll6b bll6c bll6d vd 0 sl_driver
XSDL7 0 kck 0 0 sll7 slbl7 bll7a bll7b bll7c bll7d vd 0 sl_driver
XSDL8 0 kck 0 0 sll8 slbl8 bll8a bll8b bll8c bll8d vd 0 sl_driver
XSDL9 0 kck 0 0 sll9 slbl9 bll9a bll9b bll9c bll9d vd 0 sl_driver
XSDL10 0 kck 0 0 sll10 slbl10 bll10a bll10b bll10c bll10d vd 0 sl_driver
XSDL11 0 kck 0 0 sll11 slbl11 bll11a bll11b bll11c bll11d vd 0 sl_driver
XSDL12 0 kck 0 0 sll12 slbl12 bll12a bll12b bll12c bll12d vd 0 sl_driver
XSDL13 0 kck 0 0 sll13 slbl13 bll13a bll13b bll13c bll13d vd 0 sl_driver
XSDL14 0 kck 0 0 sll14 slbl14 bll14a bll14b bll14c bll14d vd 0 sl_driver
XSDL15 0 kck 0 0 sll15 slbl15 bll15a bll15b bll15c bll15d vd 0 sl_driver
XSDL16 0 kck 0 0 sll16 slbl16 bll16a bll16b bll16c bll16d vd 0 sl_driver
XSDL17 0 kck 0 0 sll17 slbl17 bll17a bll17b bll17c bll17d vd 0 sl_driver
XSDL18 0 kck 0 0 sll18 slbl18 bll18a bll18b bll18c bll18d vd 0 sl_driver
XSDL19 0 kck 0 0 sll19 slbl19 bll19a bll19b bll19c bll19d vd 0 sl_driver
XSDL20 0 kck 0 0 sll20 slbl20 bll20a bll20b bll20c bll20d vd 0 sl_driver
XSDL21 0 kck 0 0 sll21 slbl21 bll21a bll21b bll21c bll21d vd 0 sl_driver
XSDL22 0 kck 0 0 sll22 slbl22 bll22a bll22b bll22c bll22d vd 0 sl_driver
XSDL23 0 kck 0 0 sll23 slbl23 bll23a bll23b bll23c bll23d vd 0 sl_driver
XSDL24 0 kck 0 0 sll24 slbl24 bll24a bll24b bll24c bll24d vd 0 sl_driver
XSDL25 0 kck 0 0 sll25 slbl25 bll25a bll25b bll25c bll25d vd 0 sl_driver
XSDL26 0 kck 0 0 sll26 slbl26 bll26a bll26b bll26c bll26d vd 0 sl_driver
XSDL27 0 kck 0 0 sll27 slbl27 bll27a bll27b bll27c bll27d vd 0 sl_driver
XSDL28 0 kck 0 0 sll28 slbl28 bll28a bll28b bll28c bll28d vd 0 sl_driver
XSDL29 0 kck 0 0 sll29 slbl29 bll29a bll29b bll29c bll29d vd 0 sl_driver
XSDL30 0 kck 0 0 sll30 slbl30 bll30a bll30b bll30c bll30d vd 0 sl_driver
XSDL31 0 kck 0 0 sll31 slbl31 bll31a bll31b bll31c bll31d vd 0 sl_driver
XSDL32 0 kck 0 0 sll32 slbl32 bll32a bll32b bll32c bll32d vd 0 sl_driver
XSDL33 0 kck 0 0 sll33 slbl33 bll33a bll33b bll33c bll33d vd 0 sl_driver
XSDL34 0 kck 0 0 sll34 slbl34 bll34a bll34b bll34c bll34d vd 0 sl_driver
XSDL35 0 kck 0 0 sll35 slbl35 bll35a bll35b bll35c bll35d vd 0 sl_driver
XSDL36 0 kck 0 0 sll36 slbl36 bll36a bll36b bll36c bll36d vd 0 sl_driver
XSDL37 0 kck 0 0 sll37 slbl37 bll37a bll37b bll37c bll37d vd 0 sl_driver
XSDL38 0 kck 0 0 sll38 slbl38 bll38a bll38b bll38c bll38d vd 0 sl_driver
XSDL39 0 kck 0 0 sll39 slbl39 bll39a bll39b bll39c bll39d vd 0 sl_driver
XSDL40 0 kck 0 0 sll40 slbl40 bll40a bll40b bll40c bll40d vd 0 sl_driver
XSDL41 0 kck 0 0 sll41 slbl41 bll41a bll41b bll41c bll41d vd 0 sl_driver
XSDL42 0 kck 0 0 sll42 slbl42 bll42a bll42b bll42c bll42d vd 0 sl_driver
XSDL43 0 kck 0 0 sll43 slbl43 bll43a bll43b bll43c bll43d vd 0 sl_driver
XSDL44 0 kck 0 0 sll44 slbl44 bll44a bll44b bll44c bll44d vd 0 sl_driver
XSDL45 0 kck 0 0 sll45 slbl45 bll45a bll45b bll45c bll45d vd 0 sl_driver
XSDL46 0 kck 0 0 sll46 slbl46 bll46a bll46b bll46c bll46d vd 0 sl_driver
XSDL47 0 kck 0 0 sll47 slbl47 bll47a bll47b bll47c bll47d vd 0 sl_driver
XSDL48 0 kck 0 0 sll48 slbl48 bll48a bll48b bll48c bll48d vd 0 sl_driver
XSDL49 0 kck 0 0 sll49 slbl49 bll49a bll49b bll49c bll49d vd 0 sl_driver
XSDL50 0 kck 0 0 sll50 slbl50 bll50a bll50b bll50c bll50d vd 0 sl_driver
XSDL51 0 kck 0 0 sll51 slbl51 bll51a bll51b bll51c bll51d vd 0 sl_driver
XSDL52 0 kck 0 0 sll52 slbl52 bll52a bll52b bll52c bll52d vd 0 sl_driver
XSDL53 0 kck 0 0 sll53 slbl53 bll53a bll53b bll53c bll53d vd 0 sl_driver
XSDL54 0 kck 0 0 sll54 slbl54 bll54a bll54b bll54c bll54d vd 0 sl_driver
XSDL55 0 kck 0 0 sll55 slbl55 bll55a bll55b bll55c bll55d vd 0 sl_driver
XSDL56 0 kck 0 0 sll56 slbl56 bll56a bll56b bll56c bll56d vd 0 sl_driver
XSDL57 0 kck 0 0 sll57 slbl57 bll57a bll57b bll57c bll57d vd 0 sl_driver
XSDL58 0 kck 0 0 sll58 slbl58 bll58a bll58b bll58c bll58d vd 0 sl_driver
XSDL59 0 kck 0 0 sll59 slbl59 bll59a bll59b bll59c bll59d vd 0 sl_driver
XSDL60 0 kck 0 0 sll60 slbl60 bll60a bll60b bll60c bll60d vd 0 sl_driver
XSDL61 0 kck 0 0 sll61 slbl61 bll61a bll61b bll61c bll61d vd 0 sl_driver
XSDL62 0 kck 0 0 sll62 slbl62 bll62a bll62b bll62c bll62d vd 0 sl_driver
XCQL0 sll0 0 cparasitic c=22f
XCQB0 slbl0 0 cparasitic c=22f
XCQL1 sll1 0 cparasitic c=22f
XCQB1 slbl1 0 cparasitic c=22f
XCQL2 sll2 0 cparasitic c=22f
XCQB2 slbl2 0 cparasitic c=22f
XCQL3 sll3 0 cparasitic c=22f
XCQB3 slbl3 0 cparasitic c=22f
XCQL4 sll4 0 cparasitic c=22f
XCQB4 slbl4 0 cparasitic c=22f
XCQL5 sll5 0 cparasitic c=22f
XCQB5 slbl5 0 cparasitic c=22f
XCQL6 sll6 0 cparasitic c=22f
XCQB6 slbl6 0 cparasitic c=22f
XCQL7 sll7 0 cparasitic c=22f
XCQB7 slbl7 0 cparasitic c=22f
XCQL8 sll8 0 cparasitic c=22f
XCQB8 slbl8 0 cparasitic c=22f
XCQL9 sll9 0 cparasitic c=22f
XCQB9 slbl9 0 cparasitic c=22f
XCQL10 sll10 0 cparasitic c=22f
XCQB10 slbl10 0 cparasitic c=22f
XCQL11 sll11 0 cparasitic c=22f
XCQB11 slbl11 0 cparasitic c=22f
XCQL12 sll12 0 cparasitic c=22f
XCQB12 slbl12 0 cparasitic c=22f
XCQL13 sll13 0 cparasitic c=22f
XCQB13 slbl13 0 cparasitic c=22f
XCQL14 sll14 0 cparasitic c=22f
XCQB14 slbl14 0 cparasitic c=22f
XCQL15 sll15 0 cparasitic c=22f
XCQB15 slbl15 0 cparasitic c=22f
XCQL16 sll16 0 cparasitic c=22f
XCQB16 slbl16 0 cparasitic c=22f
XCQL17 sll17 0 cparasitic c=22f
XCQB17 slbl17 0 cparasitic c=22f
XCQL18 sll18 0 cparasitic c=22f
XCQB18 slbl18 0 cparasitic c=22f
XCQL19 sll19 0 cparasitic c=22f
XCQB19 slbl19 0 cparasitic c=22f
XCQL20 sll20 0 cparasitic c=22f
XCQB20 slbl20 0 cparasitic c=22f
XCQL21 sll21 0 cparasitic c=22f
XCQB21 slbl21 0 cparasitic c=22f
XCQL22 sll22 0 cparasitic c=22f
XCQB22 slbl22 0 cparasitic c=22f
XCQL23 sll23 0 cparasitic c=22f
XCQB23 slbl23 0 cparasitic c=22f
XCQL24 sll24 0 cparasitic c=22f
XCQB24 slbl24 0 cparasitic c=22f
XCQL25 sll25 0 cparasitic c=22f
XCQB25 slbl25 0 cparasitic c=22f
XCQL26 sll26 0 cparasitic c=22f
XCQB26 slbl26 0 cparasitic c=22f
XCQL27 sll27 0 cparasitic c=22f
XCQB27 slbl27 0 cparasitic c=22f
XCQL28 sll28 0 cparasitic c=22f
XCQB28 slbl28 0 cparasitic c=22f
XCQL29 sll29 0 cparasitic c=22f
XCQB29 slbl29 0 cparasitic c=22f
XCQL30 sll30 0 cparasitic c=22f
XCQB30 slbl30 0 cparasitic c=22f
XCQL31 sll31 0 cparasitic c=22f
XCQB31 slbl31 0 cparasitic c=22f
XCQL32 sll32 0 cparasitic c=22f
XCQB32 slbl32 0 cparasitic c=22f
XCQL33 sll33 0 cparasitic c=22f
XCQB33 slbl33 0 cparasitic c=22f
XCQL34 sll34 0 cparasitic c=22f
XCQB34 slbl34 0 cparasitic c=22f
XCQL35 sll35 0 cparasitic c=22f
XCQB35 slbl35 0 cparasitic c=22f
XCQL36 sll36 0 cparasitic c=22f
XCQB36 slbl36 0 cparasitic c=22f
XCQL37 sll37 0 cparasitic c=22f
XCQB37 slbl37 0 cparasitic c=22f
XCQL38 sll38 0 cparasitic c=22f
XCQB38 slbl38 0 cparasitic c=22f
XCQL39 sll39 0 cparasitic c=22f
XCQB39 slbl39 0 cparasitic c=22f
XCQL40 sll40 0 cparasitic c=22f
XCQB40 slbl40 0 cparasitic c=22f
XCQL41 sll41 0 cparasitic c=22f
XCQB41 slbl41 0 cparasitic c=22f
XCQL42 sll42 0 cparasitic c=22f
XCQB42 slbl42 0 cparasitic c=22f
XCQL43 sll43 0 cparasitic c=22f
XCQB43 slbl43 0 cparasitic c=22f
XCQL44 sll44 0 cparasitic c=22f
XCQB44 slbl44 0 cparasitic c=22f
XCQL45 sll45 0 cparasitic c=22f
XCQB45 slbl45 0 cparasitic c=22f
XCQL46 sll46 0 cparasitic c=22f
XCQB46 slbl46 0 cparasitic c=22f
XCQL47 sll47 0 cparasitic c=22f
XCQB47 slbl47 0 cparasitic c=22f
XCQL48 sll48 0 cparasitic c=22f
XCQB48 slbl48 0 cparasitic c=22f
XCQL49 sll49 0 cparasitic c=22f
XCQB49 slbl49 0 cparasitic c=22f
XCQL50 sll50 0 cparasitic c=22f
XCQB50 slbl50 0 cparasitic c=22f
XCQL51 sll51 0 cparasitic c=22f
XCQB51 slbl51 0 cparasitic c=22f
XCQL52 sll52 0 cparasitic c=22f
XCQB52 slbl52 0 cparasitic c=22f
XCQL53 sll53 0 cparasitic c=22f
XCQB53 slbl53 0 cparasitic c=22f
XCQL54 sll54 0 cparasitic c=22f
XCQB54 slbl54 0 cparasitic c=22f
XCQL55 sll55 0 cparasitic c=22f
XCQB55 slbl55 0 cparasitic c=22f
XCQL56 sll56 0 cparasitic c=22f
XCQB56 slbl56 0 cparasitic c=22f
XCQL57 sll57 0 cparasitic c=22f
XCQB57 slbl57 0 cparasitic c=22f
XCQL58 sll58 0 cparasitic c=22f
XCQB58 slbl58 0 cparasitic c=22f
XCQL59 sll59 0 cparasitic c=22f
XCQB59 slbl59 0 cparasitic c=22f
XCQL60 sll60 0 cparasitic c=22f
XCQB60 slbl60 0 cparasitic c=22f
XCQL61 sll61 0 cparasitic c=22f
XCQB61 slbl61 0 cparasitic c=22f
XCQL62 sll62 0 cparasitic c=22f
XCQB62 slbl62 0 cparasitic c=22f

XPS wl
+ bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15
+ bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15
+ bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15
+ bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15
+ sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ evalb en0 ps_miss vd 0 preselect
* loads
XEVN 0 evalb 0 0 sg13_lv_nmos w=64u l=0.13u          ; load: 16 more words' EN0 (3 um), PS_MISS (0.4 um) and EVAL (0.6 um) NMOS gates
XEVP vd evalb vd vd sg13_lv_pmos w=173u l=0.13u      ; load: their PMOS gates (8 + 1.6 + 1.2 um)
XCEV evalb 0 cparasitic c=40f ; wire load (est.) EVALB over 17 rows
XEVH eval evh vd 0 inv wn=1u wp=2u                   ; EVAL's load: the bank's hold-switch drivers (est.)
XLE1N 0 en0 0 0 sg13_lv_nmos w=6u l=0.13u           ; load: segment A1's EN_IN, NMOS gates (MN3 2 um and logic)
XLE1P vd en0 vd vd sg13_lv_pmos w=4.5u l=0.13u        ; load: its PMOS gates (MP1 0.8 um and logic)
XLE2N 0 en0 0 0 sg13_lv_nmos w=6u l=0.13u           ; load: segment B1's EN_IN, as A1
XLE2P vd en0 vd vd sg13_lv_pmos w=4.5u l=0.13u
XLPM ps_miss pml vd 0 inv wn=0.3u wp=3.0u           ; load: one NOR5 input (0.3 um NMOS, 5 x 0.6 um PMOS)

.save v(vd) v(sle_pin) v(kck) v(kckp) v(xps.ps_match) v(xps.psmb) v(evalb) v(en0) v(ps_miss) v(sl_3) v(sls) v(slbs) v(k3) i(vsle)
.control
tran 10p 11.2n 0 50p
meas tran vdm find v(vd) at=1n
let vh = vdm / 2
let v10 = 0.1 * vdm
let v90 = 0.9 * vdm
let em = 1
let sm = 1
let psu = 1
let kps = 0
let tev = 0
let ten = 0
let pmm = 0
let enm = 0
let ok = 1
let mok = 1
let topen = 0
let tclose = 0
let tcls = 0
let tops = 0
let tce = 1
* S2, S3, S4: margins of EVALB over the pre-select and the segment column's search lines
foreach ts 4.0 6.5 9.0
  let t0 = $ts * 1e-9
  let tk = t0 - 1.3e-9
  let t1 = t0 + 1.2e-9
  let tp = t0 - 0.95e-9
  let tsle = -1
  let tev1 = -1
  let tsl = -1
  let tslb = -1
  let tpm = -1
  let tpb = -1
  let tkk = -1
  let tpf = -1
  let tkf = -1
  let tkr = -1
  meas tran tkk when v(k3)=$&vh cross=1 from=$&tk
  meas tran tsle when v(sle_pin)=$&vh rise=1 from=$&tp
  meas tran tpf when v(sle_pin)=$&vh fall=1 from=$&tk
  meas tran tkf when v(kckp)=$&vh fall=1 from=$&tpf
  meas tran tkr when v(kckp)=$&vh rise=1 from=$&tsle
  meas tran tks when v(kck)=$&vh rise=1 from=$&tsle
  meas tran tkso when v(kck)=$&vh fall=1 from=$&tpf
  meas tran tev1 when v(evalb)=$&vh fall=1 from=$&tsle
  meas tran tsl when v(sls)=$&vh cross=last from=$&tk to=$&t1
  meas tran tslb when v(slbs)=$&vh cross=last from=$&tk to=$&t1
  meas tran tpm when v(xps.ps_match)=$&vh cross=last from=$&tk to=$&t1
  meas tran tpb when v(xps.psmb)=$&vh cross=last from=$&tk to=$&t1
  if (tsle < 0) | (tev1 < 0) | (tsl < 0) | (tslb < 0) | (tpm < 0) | (tpb < 0) | (tkk < 0) | (tpf < 0) | (tkf < 0) | (tkr < 0)
    let mok = 0
  end
  let tpm = max(tpm, tpb)
  let kps = max(kps, tpm - max(tkk, tkf))
  let tslx = max(tsl, tslb)
  let tall = max(tslx, tpm)
  let em = min(em, tev1 - tall)
  let sm = min(sm, tev1 - tslx)
  let psu = min(psu, tsle - tpm)
  let topen = max(topen, tkf - tpf)
  let tclose = max(tclose, tkr - tsle)
  let tcls = max(tcls, tks - tsle)
  let tops = max(tops, tkso - tpf)
end
* S2, S4: matches
foreach ts 4.0 9.0
  let t0 = $ts * 1e-9
  let tp = t0 - 0.95e-9
  let t1 = t0 + 1.6e-9
  let tsle = -1
  let tev1 = -1
  let ten1 = -1
  let tkr = -1
  meas tran tsle when v(sle_pin)=$&vh rise=1 from=$&tp
  meas tran tev1 when v(evalb)=$&vh fall=1 from=$&tsle
  meas tran ten1 when v(en0)=$&vh rise=1 from=$&tsle
  meas tran tkr when v(kckp)=$&vh rise=1 from=$&tsle
  if (tsle < 0) | (tev1 < 0) | (ten1 < 0) | (tkr < 0)
    let mok = 0
  end
  meas tran pm1 max v(ps_miss) from=$&tsle to=$&t1
  meas tran en1 max v(en0) from=$&tsle to=$&t1
  let tev = max(tev, tev1 - tsle)
  let ten = max(ten, ten1 - tsle)
  let tce = min(tce, ten1 - tkr)
  let pmm = max(pmm, pm1)
  if en1 < v90
    let ok = 0
  end
end
* S1, S3: misses
foreach ts 1.5 6.5
  let t0 = $ts * 1e-9
  let tp = t0 - 0.95e-9
  let t1 = t0 + 1.6e-9
  meas tran tsle when v(sle_pin)=$&vh rise=1 from=$&tp
  meas tran en1 max v(en0) from=$&tsle to=$&t1
  meas tran pm1 max v(ps_miss) from=$&tsle to=$&t1
  let enm = max(enm, en1)
  if pm1 < v90
    let ok = 0
  end
end
meas tran slf trig v(sl_3) val=$&v90 fall=1 from=3.0n targ v(sl_3) val=$&v10 fall=1 from=3.0n
meas tran slr trig v(sl_3) val=$&v10 rise=1 from=5.5n targ v(sl_3) val=$&v90 rise=1 from=5.5n
meas tran tks when v(k3)=$&vh cross=1 from=5.2n
meas tran tsk when v(sle_pin)=$&vh rise=1 from=6.0n
meas tran tsf when v(sle_pin)=$&vh fall=1 from=5.0n
meas tran tef when v(evalb)=$&vh rise=1 from=5.0n
meas tran qin integ i(vsle) from=3.95n to=4.4n
let sle_pin_cin_ff = -qin / vdm * 1e15
let key_setup_ps = (tsk - tks) * 1e12
let t_sle_fall_to_eval_ps = (tef - tsf) * 1e12
let eval_margin_ps = em * 1e12
let sl_margin_ps = sm * 1e12
let ps_setup_ps = psu * 1e12
let ps_miss_on_match_vdd = pmm / vdm
let t_sle_to_eval_ps = tev * 1e12
let t_sle_to_en0_ps = ten * 1e12
let en0_on_miss_vdd = enm / vdm
let sl_edge_ps = max(slf, slr) * 1e12
let t_key_to_ps_match_ps = kps * 1e12
let t_open_ps = topen * 1e12
let t_close_ps = tclose * 1e12
let t_close_to_en0_ps = tce * 1e12
echo "eval_margin_ps = $&eval_margin_ps"
echo "sl_margin_ps = $&sl_margin_ps"
echo "ps_setup_ps = $&ps_setup_ps"
echo "t_sle_to_eval_ps = $&t_sle_to_eval_ps"
echo "t_sle_to_en0_ps = $&t_sle_to_en0_ps"
echo "ps_miss_on_match_vdd = $&ps_miss_on_match_vdd"
echo "en0_on_miss_vdd = $&en0_on_miss_vdd"
echo "search_ok = $&ok"
echo "meas_ok = $&mok"
echo "sl_edge_ps = $&sl_edge_ps"
echo "key_setup_ps = $&key_setup_ps"
echo "t_key_to_ps_match_ps = $&t_key_to_ps_match_ps"
echo "t_sle_fall_to_eval_ps = $&t_sle_fall_to_eval_ps"
echo "t_open_ps = $&t_open_ps"
echo "t_close_ps = $&t_close_ps"
echo "t_close_to_en0_ps = $&t_close_to_en0_ps"
let t_close_seg_ps = tcls * 1e12
let t_open_seg_ps = tops * 1e12
echo "t_close_seg_ps = $&t_close_seg_ps"
echo "t_open_seg_ps = $&t_open_seg_ps"
echo "sle_pin_cin_ff = $&sle_pin_cin_ff"
.endc

