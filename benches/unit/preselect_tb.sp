* decml unit bench: pre-select resolved in precharge, and search timing (schematic)
* One word's pre-select (16 psel cells, tree, EVAL gating) on 16 psl_driver columns, one segment
* column on an sl_driver, and the timing block, all from one SLE. SLE comes from a tapered clock
* driver (0.5/1 -> 2/4 -> 8/16 -> 32/64 um) loaded as the bank's 80 key-flop clock inputs (~1 pF):
* the 16 psl_drivers, the sl_driver and the timing block here, the gate load of 63 more sl_driver
* clocks and 100 fF of wire. Each pre-select column is loaded as 18 rows: the cell under test and
* 17 rows of psel AOI gates, access-gate junctions and 0.5 fF a row of wire. The segment column
* (sls/slbs) carries a full 18-row load: 0.4 um compare gates and 0.5 fF of wire a row on SL and
* SLB, 0.2 um access junctions on the bit lines; it is the far-end search line that EVAL must
* follow (wire resistance, ~40 Ohm down 18 rows, is left out). The word line is written through a
* wl_driver loaded as 80 cells; EVAL carries the EN gating of 16 more words and 40 fF of wire, EN0
* two segments' EN_IN gates (~7 um each), PS_MISS a NOR5 input.
* Stored (bit 15..0): 010101010X010101  (bit 6 don't care).
* Searches, SLE's source rising at 1.5, 4.0, 6.5, 9.0 ns (cycle 2.5 ns, high 1.25 ns); every key
* source changes 0.3 ns before it, which is 0.6 ns before SLE itself at tt (the clock driver takes
* 0.38 ns, the key's buf 0.08 ns; less at ff_hot, more at the slow corners; key_setup_ps prints it): S1 every cared bit flipped (pre-select miss); S2 full match, 15
* columns turn from mismatch to match; S3 bit 3 miss; S4 full match again, bit 3 alone turning.
* The don't-care key toggles; the segment column's key toggles every search, so one of sls/slbs
* rises and the other falls each time.
* Prints, over S2..S4: eval_margin_ps (EVAL 50% rise minus the later of the last PS_MATCH 50%
* crossing and the segment column's later SL/SLB 50% crossing), sl_margin_ps (the same over the
* search line alone), ps_setup_ps (SLE 50% rise minus the last PS_MATCH crossing: > 0 when the
* pre-select settles in precharge), t_sle_to_eval_ps and t_sle_to_en0_ps (S2 and S4),
* ps_miss_on_match_vdd (S2, S4) and en0_on_miss_vdd (S1, S3) from the SLE rise to 2.2 ns after it, search_ok (EN0 up on S2 and S4,
* PS_MISS up on S1 and S3), meas_ok (every measure ran), sl_edge_ps (pre-select column 3),
* key_setup_ps (SLE 50% rise minus the key's 50% edge at column 3, S3), t_key_to_ps_match_ps (key
* 50% at column 3 to the last PS_MATCH crossing, worst of S2..S4) and t_sle_fall_to_eval_ps
* (SLE 50% fall to EVAL 50% fall, S2: how soon after SLE falls a new pre-select key may arrive).
.include blocks/gates.sp
.include blocks/sl_driver.sp
.include blocks/psl_driver.sp
.include blocks/wl_driver.sp
.include blocks/preselect.sp
.include blocks/timing.sp
.option method=gear reltol=1e-4

VDD vd 0 {vdd}
VSLES sles 0 PWL(0 0 1.50n 0 1.54n {vdd} 2.75n {vdd} 2.79n 0 4.00n 0 4.04n {vdd} 5.25n {vdd} 5.29n 0 6.50n 0 6.54n {vdd} 7.75n {vdd} 7.79n 0 9.00n 0 9.04n {vdd} 10.25n {vdd} 10.29n 0)
XSLE1 sles sle1 vd 0 inv wn=1u wp=2u        ; the macro's SLE buffer, taper 5 into ~1.5 pF: a 32/64 um last
XSLE2 sle1 sle2 vd 0 inv wn=5u wp=10u       ; stage gave a 580 ps edge at ss_cold, which cost the key flops
XSLE3 sle2 sle3 vd 0 inv wn=25u wp=50u      ; ~60 ps
XSLE4 sle3 sle vd 0 inv wn=125u wp=250u
XSLEN 0 sle 0 0 sg13_lv_nmos w=195u l=0.13u    ; load: 63 more sl_driver clocks, 3.1 um NMOS gate each
XSLEP vd sle vd vd sg13_lv_pmos w=240u l=0.13u ; load: their 3.8 um PMOS gate each
XCSLE sle 0 cparasitic c=100f ; wire load (est.) SLE across 80 columns
VSELS sels 0 {vdd}
XBSEL sels sel vd 0 buf
VWES wes 0 PWL(0 0 0.30n 0 0.34n {vdd} 0.80n {vdd} 0.84n 0)
XBWE wes we vd 0 buf
XWD sel we wl vd 0 wl_driver
XWLG 0 wl 0 0 sg13_lv_nmos w=51.2u l=0.13u          ; load: 64 more cells x 4 access gates of 0.2 um
XCWL wl 0 cparasitic c=64f ; wire load (est.) word line over 64 more cells

* pre-select column 0: stored 1
VK0 k0s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK0 k0s k0 vd 0 buf
VW1_0 w1_0s 0 0
XBW1_0 w1_0s w1_0 vd 0 buf
VW2_0 w2_0s 0 {vdd}
XBW2_0 w2_0s w2_0 vd 0 buf
XSD0 k0 sle w1_0 w2_0 sl_0 slb_0 bl1_0 bl1b_0 bl2_0 bl2b_0 vd 0 psl_driver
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
VK1 k1s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK1 k1s k1 vd 0 buf
VW1_1 w1_1s 0 {vdd}
XBW1_1 w1_1s w1_1 vd 0 buf
VW2_1 w2_1s 0 0
XBW2_1 w2_1s w2_1 vd 0 buf
XSD1 k1 sle w1_1 w2_1 sl_1 slb_1 bl1_1 bl1b_1 bl2_1 bl2b_1 vd 0 psl_driver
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
VK2 k2s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK2 k2s k2 vd 0 buf
VW1_2 w1_2s 0 0
XBW1_2 w1_2s w1_2 vd 0 buf
VW2_2 w2_2s 0 {vdd}
XBW2_2 w2_2s w2_2 vd 0 buf
XSD2 k2 sle w1_2 w2_2 sl_2 slb_2 bl1_2 bl1b_2 bl2_2 bl2b_2 vd 0 psl_driver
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
VK3 k3s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0 6.20n 0 6.24n {vdd} 8.70n {vdd} 8.74n 0)
XBK3 k3s k3 vd 0 buf
VW1_3 w1_3s 0 {vdd}
XBW1_3 w1_3s w1_3 vd 0 buf
VW2_3 w2_3s 0 0
XBW2_3 w2_3s w2_3 vd 0 buf
XSD3 k3 sle w1_3 w2_3 sl_3 slb_3 bl1_3 bl1b_3 bl2_3 bl2b_3 vd 0 psl_driver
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
VK4 k4s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK4 k4s k4 vd 0 buf
VW1_4 w1_4s 0 0
XBW1_4 w1_4s w1_4 vd 0 buf
VW2_4 w2_4s 0 {vdd}
XBW2_4 w2_4s w2_4 vd 0 buf
XSD4 k4 sle w1_4 w2_4 sl_4 slb_4 bl1_4 bl1b_4 bl2_4 bl2b_4 vd 0 psl_driver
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
VK5 k5s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK5 k5s k5 vd 0 buf
VW1_5 w1_5s 0 {vdd}
XBW1_5 w1_5s w1_5 vd 0 buf
VW2_5 w2_5s 0 0
XBW2_5 w2_5s w2_5 vd 0 buf
XSD5 k5 sle w1_5 w2_5 sl_5 slb_5 bl1_5 bl1b_5 bl2_5 bl2b_5 vd 0 psl_driver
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
VK6 k6s 0 PWL(0 0 3.70n 0 3.74n {vdd} 6.20n {vdd} 6.24n 0 8.70n 0 8.74n {vdd})
XBK6 k6s k6 vd 0 buf
VW1_6 w1_6s 0 0
XBW1_6 w1_6s w1_6 vd 0 buf
VW2_6 w2_6s 0 0
XBW2_6 w2_6s w2_6 vd 0 buf
XSD6 k6 sle w1_6 w2_6 sl_6 slb_6 bl1_6 bl1b_6 bl2_6 bl2b_6 vd 0 psl_driver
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
VK7 k7s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK7 k7s k7 vd 0 buf
VW1_7 w1_7s 0 {vdd}
XBW1_7 w1_7s w1_7 vd 0 buf
VW2_7 w2_7s 0 0
XBW2_7 w2_7s w2_7 vd 0 buf
XSD7 k7 sle w1_7 w2_7 sl_7 slb_7 bl1_7 bl1b_7 bl2_7 bl2b_7 vd 0 psl_driver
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
VK8 k8s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK8 k8s k8 vd 0 buf
VW1_8 w1_8s 0 0
XBW1_8 w1_8s w1_8 vd 0 buf
VW2_8 w2_8s 0 {vdd}
XBW2_8 w2_8s w2_8 vd 0 buf
XSD8 k8 sle w1_8 w2_8 sl_8 slb_8 bl1_8 bl1b_8 bl2_8 bl2b_8 vd 0 psl_driver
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
VK9 k9s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK9 k9s k9 vd 0 buf
VW1_9 w1_9s 0 {vdd}
XBW1_9 w1_9s w1_9 vd 0 buf
VW2_9 w2_9s 0 0
XBW2_9 w2_9s w2_9 vd 0 buf
XSD9 k9 sle w1_9 w2_9 sl_9 slb_9 bl1_9 bl1b_9 bl2_9 bl2b_9 vd 0 psl_driver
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
VK10 k10s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK10 k10s k10 vd 0 buf
VW1_10 w1_10s 0 0
XBW1_10 w1_10s w1_10 vd 0 buf
VW2_10 w2_10s 0 {vdd}
XBW2_10 w2_10s w2_10 vd 0 buf
XSD10 k10 sle w1_10 w2_10 sl_10 slb_10 bl1_10 bl1b_10 bl2_10 bl2b_10 vd 0 psl_driver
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
VK11 k11s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK11 k11s k11 vd 0 buf
VW1_11 w1_11s 0 {vdd}
XBW1_11 w1_11s w1_11 vd 0 buf
VW2_11 w2_11s 0 0
XBW2_11 w2_11s w2_11 vd 0 buf
XSD11 k11 sle w1_11 w2_11 sl_11 slb_11 bl1_11 bl1b_11 bl2_11 bl2b_11 vd 0 psl_driver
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
VK12 k12s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK12 k12s k12 vd 0 buf
VW1_12 w1_12s 0 0
XBW1_12 w1_12s w1_12 vd 0 buf
VW2_12 w2_12s 0 {vdd}
XBW2_12 w2_12s w2_12 vd 0 buf
XSD12 k12 sle w1_12 w2_12 sl_12 slb_12 bl1_12 bl1b_12 bl2_12 bl2b_12 vd 0 psl_driver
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
VK13 k13s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK13 k13s k13 vd 0 buf
VW1_13 w1_13s 0 {vdd}
XBW1_13 w1_13s w1_13 vd 0 buf
VW2_13 w2_13s 0 0
XBW2_13 w2_13s w2_13 vd 0 buf
XSD13 k13 sle w1_13 w2_13 sl_13 slb_13 bl1_13 bl1b_13 bl2_13 bl2b_13 vd 0 psl_driver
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
VK14 k14s 0 PWL(0 0 3.70n 0 3.74n {vdd})
XBK14 k14s k14 vd 0 buf
VW1_14 w1_14s 0 0
XBW1_14 w1_14s w1_14 vd 0 buf
VW2_14 w2_14s 0 {vdd}
XBW2_14 w2_14s w2_14 vd 0 buf
XSD14 k14 sle w1_14 w2_14 sl_14 slb_14 bl1_14 bl1b_14 bl2_14 bl2b_14 vd 0 psl_driver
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
VK15 k15s 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0)
XBK15 k15s k15 vd 0 buf
VW1_15 w1_15s 0 {vdd}
XBW1_15 w1_15s w1_15 vd 0 buf
VW2_15 w2_15s 0 0
XBW2_15 w2_15s w2_15 vd 0 buf
XSD15 k15 sle w1_15 w2_15 sl_15 slb_15 bl1_15 bl1b_15 bl2_15 bl2b_15 vd 0 psl_driver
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
* segment column (sl_driver): key toggles every search, 0.6 ns before the SLE rise
VKS kss 0 PWL(0 {vdd} 3.70n {vdd} 3.74n 0 6.20n 0 6.24n {vdd} 8.70n {vdd} 8.74n 0)
XBKS kss ks vd 0 buf
XSDS ks sle 0 0 sls slbs bls1 bls1b bls2 bls2b vd 0 sl_driver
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

XPS wl
+ bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15
+ bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15
+ bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15
+ bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15
+ sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ evalb en0 ps_miss vd 0 preselect
XTM sle eval evalb vd 0 timing
* loads
XEVN 0 evalb 0 0 sg13_lv_nmos w=30u l=0.13u          ; load: 16 more words' EN0 (1.5 um) and PS_MISS (0.4 um) NMOS gates
XEVP vd evalb vd vd sg13_lv_pmos w=154u l=0.13u      ; load: their PMOS gates (8 + 1.6 um)
XCEV evalb 0 cparasitic c=40f ; wire load (est.) EVALB over 17 rows
XEVH eval evh vd 0 inv wn=1u wp=2u                   ; EVAL's load: the bank's hold-switch drivers (est.)
XLE1N 0 en0 0 0 sg13_lv_nmos w=6u l=0.13u           ; load: segment A1's EN_IN, NMOS gates (MN3 2 um and logic)
XLE1P vd en0 vd vd sg13_lv_pmos w=4.5u l=0.13u        ; load: its PMOS gates (MP1 0.8 um and logic)
XLE2N 0 en0 0 0 sg13_lv_nmos w=6u l=0.13u           ; load: segment B1's EN_IN, as A1
XLE2P vd en0 vd vd sg13_lv_pmos w=4.5u l=0.13u
XLPM ps_miss pml vd 0 inv wn=0.3u wp=3.0u           ; load: one NOR5 input (0.3 um NMOS, 5 x 0.6 um PMOS)

.save v(vd) v(sle) v(xps.ps_match) v(eval) v(evalb) v(en0) v(ps_miss) v(sl_3) v(sls) v(slbs) v(k3)
.control
tran 10p 11.2n 0 50p
meas tran vdm find v(vd) at=1n
let vh = vdm / 2
let v10 = 0.1 * vdm
let v90 = 0.9 * vdm
let em = 1
let enmg = 1
let sm = 1
let psu = 1
let kps = 0
let tev = 0
let ten = 0
let pmm = 0
let enm = 0
let ok = 1
let mok = 1
* S2, S3, S4: margins of EVAL over the pre-select and the segment column's search lines
foreach ts 4.0 6.5 9.0
  let t0 = $ts * 1e-9
  let tk = t0 - 0.4e-9
  let t1 = t0 + 1.2e-9
  let tsle = -1
  let tev1 = -1
  let tsl = -1
  let tslb = -1
  let tpm = -1
  let tkk = -1
  meas tran tkk when v(k3)=$&vh cross=1 from=$&tk
  meas tran tsle when v(sle)=$&vh rise=1 from=$&t0
  meas tran tev1 when v(evalb)=$&vh fall=1 from=$&t0
  meas tran tsl when v(sls)=$&vh cross=1 from=$&t0
  meas tran tslb when v(slbs)=$&vh cross=1 from=$&t0
  meas tran tpm when v(xps.ps_match)=$&vh cross=last from=$&tk to=$&t1
  if (tsle < 0) | (tev1 < 0) | (tsl < 0) | (tslb < 0) | (tpm < 0) | (tkk < 0)
    let mok = 0
  end
  let kps = max(kps, tpm - tkk)
  let tslx = max(tsl, tslb)
  let tall = max(tslx, tpm)
  let em = min(em, tev1 - tall)
  let sm = min(sm, tev1 - tslx)
  let psu = min(psu, tsle - tpm)
end
* S2, S4: matches
foreach ts 4.0 9.0
  let t0 = $ts * 1e-9
  let t1 = t0 + 2.2e-9
  let tsle = -1
  let tev1 = -1
  let ten1 = -1
  meas tran tsle when v(sle)=$&vh rise=1 from=$&t0
  meas tran tev1 when v(evalb)=$&vh fall=1 from=$&t0
  meas tran ten1 when v(en0)=$&vh rise=1 from=$&t0
  meas tran tsl when v(sls)=$&vh cross=1 from=$&t0
  meas tran tslb when v(slbs)=$&vh cross=1 from=$&t0
  if (tsle < 0) | (tev1 < 0) | (ten1 < 0) | (tsl < 0) | (tslb < 0)
    let mok = 0
  end
  let enmg = min(enmg, ten1 - max(tsl, tslb))
  meas tran pm1 max v(ps_miss) from=$&tsle to=$&t1
  meas tran en1 max v(en0) from=$&tsle to=$&t1
  let tev = max(tev, tev1 - tsle)
  let ten = max(ten, ten1 - tsle)
  let pmm = max(pmm, pm1)
  if en1 < v90
    let ok = 0
  end
end
* S1, S3: misses
foreach ts 1.5 6.5
  let t0 = $ts * 1e-9
  let t1 = t0 + 2.2e-9
  meas tran tsle when v(sle)=$&vh rise=1 from=$&t0
  meas tran en1 max v(en0) from=$&tsle to=$&t1
  meas tran pm1 max v(ps_miss) from=$&tsle to=$&t1
  let enm = max(enm, en1)
  if pm1 < v90
    let ok = 0
  end
end
meas tran slf trig v(sl_3) val=$&v90 fall=1 from=3.5n targ v(sl_3) val=$&v10 fall=1 from=3.5n
meas tran slr trig v(sl_3) val=$&v10 rise=1 from=6.0n targ v(sl_3) val=$&v90 rise=1 from=6.0n
meas tran tks when v(k3)=$&vh cross=1 from=6.0n
meas tran tsk when v(sle)=$&vh rise=1 from=6.5n
meas tran tsf when v(sle)=$&vh fall=1 from=4.5n
meas tran tef when v(evalb)=$&vh rise=1 from=4.5n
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
echo "eval_margin_ps = $&eval_margin_ps"
echo "sl_margin_ps = $&sl_margin_ps"
let en0_sl_margin_ps = enmg * 1e12
echo "en0_sl_margin_ps = $&en0_sl_margin_ps"
echo "ps_setup_ps = $&ps_setup_ps"
echo "t_sle_to_eval_ps = $&t_sle_to_eval_ps"
echo "t_sle_to_en0_ps = $&t_sle_to_en0_ps"
echo "ps_miss_on_match_vdd = $&ps_miss_on_match_vdd"
echo "en0_on_miss_vdd = $&en0_on_miss_vdd"
echo "search_ok = $&ok"
echo "meas_ok = $&mok"
echo "sl_edge_ps = $&sl_edge_ps"
echo "key_setup_ps = $&key_setup_ps"
let t_key_to_ps_match_ps = kps * 1e12
echo "t_key_to_ps_match_ps = $&t_key_to_ps_match_ps"
echo "t_sle_fall_to_eval_ps = $&t_sle_fall_to_eval_ps"
.endc
