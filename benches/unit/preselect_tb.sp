* decml unit bench: pre-select and search timing (schematic)
* One word's pre-select (16 psel cells, tree, EVAL gating) driven by 16 sl_drivers and the
* timing block from one SLE (a big buf from a PWL source, 40 ps edge). Each pre-select column is
* loaded as 18 rows: the cell under test and 17 rows of psel AOI gates, access-gate junctions and
* 0.5 fF a row of wire. The word line is written through a wl_driver loaded as 80 cells; EVAL
* carries the EN gating of 16 more words, EN0 two segments' EN buffers, PS_MISS a NOR5 input.
* Stored (bit 15..0): 010101010X010101  (bit 6 don't care; bit 3 stored 0 sits on the nand4's
* bottom input and the nor4's top input: the slowest PS_MATCH rise, as blocks/timing.sp copies).
* Searches, SLE rising at 1.5, 4.0, 6.5, 9.0 ns (cycle 2.5 ns, high 1.25 ns):
*  S1 every cared bit flipped (pre-select miss); S2 full match, 15 columns turn from mismatch to
*  match; S3 bit 3 miss; S4 full match again, bit 3 alone turning. The don't-care key toggles.
* Prints eval_margin_ps (EVAL 50% rise minus the last PS_MATCH 50% rise, worse of S2 and S4),
* ps_miss_on_match_vdd, t_sle_to_eval_ps, t_sle_to_en0_ps (from SLE 50%, worse of S2 and S4),
* en0_on_miss_vdd, search_ok (EN0 up on S2 and S4, PS_MISS up on S1 and S3) and sl_edge_ps.
.include blocks/gates.sp
.include blocks/sl_driver.sp
.include blocks/wl_driver.sp
.include blocks/preselect.sp
.include blocks/timing.sp
.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
VSLES sles 0 PWL(0 0 1.50n 0 1.54n {vdd} 2.75n {vdd} 2.79n 0 4.00n 0 4.04n {vdd} 5.25n {vdd} 5.29n 0
+ 6.50n 0 6.54n {vdd} 7.75n {vdd} 7.79n 0 9.00n 0 9.04n {vdd} 10.25n {vdd} 10.29n 0)
XBSLE sles sle1 vdd 0 buf wn=1.2u wp=2.4u             ; SLE: a big buf (buf and two inverters, taper ~4)
XISLE1 sle1 sle2 vdd 0 inv wn=4.8u wp=9.6u
XISLE2 sle2 sle vdd 0 inv wn=12u wp=24u              ; into 16 key flops and the timing block
XCSLE sle 0 cparasitic c=30f ; wire load (est.) SLE across 16 columns
VSELS sels 0 {vdd}
XBSEL sels sel vdd 0 buf
VWES wes 0 PWL(0 0 0.30n 0 0.34n {vdd} 0.80n {vdd} 0.84n 0)
XBWE wes we vdd 0 buf
XWD sel we wl vdd 0 wl_driver
XWLG 0 wl 0 0 sg13_lv_nmos w=51.2u l=0.13u          ; load: 64 more cells x 4 access gates of 0.2 um
XCWL wl 0 cparasitic c=64f ; wire load (est.) word line over 64 more cells

* column 0: stored 1
VK0 k0s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK0 k0s k0 vdd 0 buf
VW1_0 w1_0s 0 0
XBW1_0 w1_0s w1_0 vdd 0 buf
VW2_0 w2_0s 0 {vdd}
XBW2_0 w2_0s w2_0 vdd 0 buf
XSD0 k0 sle w1_0 w2_0 sl_0 slb_0 bl1_0 bl1b_0 bl2_0 bl2b_0 vdd 0 sl_driver
XLslN0 0 sl_0 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP0 vdd sl_0 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl0 sl_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN0 0 slb_0 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP0 vdd slb_0 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb0 slb_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_0 bl1_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_0 bl1_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_0 bl1b_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_0 bl1b_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_0 bl2_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_0 bl2_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_0 bl2b_0 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_0 bl2b_0 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 1: stored 0
VK1 k1s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK1 k1s k1 vdd 0 buf
VW1_1 w1_1s 0 {vdd}
XBW1_1 w1_1s w1_1 vdd 0 buf
VW2_1 w2_1s 0 0
XBW2_1 w2_1s w2_1 vdd 0 buf
XSD1 k1 sle w1_1 w2_1 sl_1 slb_1 bl1_1 bl1b_1 bl2_1 bl2b_1 vdd 0 sl_driver
XLslN1 0 sl_1 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP1 vdd sl_1 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl1 sl_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN1 0 slb_1 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP1 vdd slb_1 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb1 slb_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_1 bl1_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_1 bl1_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_1 bl1b_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_1 bl1b_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_1 bl2_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_1 bl2_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_1 bl2b_1 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_1 bl2b_1 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 2: stored 1
VK2 k2s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK2 k2s k2 vdd 0 buf
VW1_2 w1_2s 0 0
XBW1_2 w1_2s w1_2 vdd 0 buf
VW2_2 w2_2s 0 {vdd}
XBW2_2 w2_2s w2_2 vdd 0 buf
XSD2 k2 sle w1_2 w2_2 sl_2 slb_2 bl1_2 bl1b_2 bl2_2 bl2b_2 vdd 0 sl_driver
XLslN2 0 sl_2 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP2 vdd sl_2 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl2 sl_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN2 0 slb_2 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP2 vdd slb_2 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb2 slb_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_2 bl1_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_2 bl1_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_2 bl1b_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_2 bl1b_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_2 bl2_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_2 bl2_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_2 bl2b_2 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_2 bl2b_2 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 3: stored 0
VK3 k3s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0 5.50n 0 5.54n {vdd} 8.00n {vdd} 8.04n 0)
XBK3 k3s k3 vdd 0 buf
VW1_3 w1_3s 0 {vdd}
XBW1_3 w1_3s w1_3 vdd 0 buf
VW2_3 w2_3s 0 0
XBW2_3 w2_3s w2_3 vdd 0 buf
XSD3 k3 sle w1_3 w2_3 sl_3 slb_3 bl1_3 bl1b_3 bl2_3 bl2b_3 vdd 0 sl_driver
XLslN3 0 sl_3 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP3 vdd sl_3 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl3 sl_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN3 0 slb_3 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP3 vdd slb_3 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb3 slb_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_3 bl1_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_3 bl1_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_3 bl1b_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_3 bl1b_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_3 bl2_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_3 bl2_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_3 bl2b_3 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_3 bl2b_3 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 4: stored 1
VK4 k4s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK4 k4s k4 vdd 0 buf
VW1_4 w1_4s 0 0
XBW1_4 w1_4s w1_4 vdd 0 buf
VW2_4 w2_4s 0 {vdd}
XBW2_4 w2_4s w2_4 vdd 0 buf
XSD4 k4 sle w1_4 w2_4 sl_4 slb_4 bl1_4 bl1b_4 bl2_4 bl2b_4 vdd 0 sl_driver
XLslN4 0 sl_4 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP4 vdd sl_4 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl4 sl_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN4 0 slb_4 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP4 vdd slb_4 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb4 slb_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_4 bl1_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_4 bl1_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_4 bl1b_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_4 bl1b_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_4 bl2_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_4 bl2_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_4 bl2b_4 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_4 bl2b_4 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 5: stored 0
VK5 k5s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK5 k5s k5 vdd 0 buf
VW1_5 w1_5s 0 {vdd}
XBW1_5 w1_5s w1_5 vdd 0 buf
VW2_5 w2_5s 0 0
XBW2_5 w2_5s w2_5 vdd 0 buf
XSD5 k5 sle w1_5 w2_5 sl_5 slb_5 bl1_5 bl1b_5 bl2_5 bl2b_5 vdd 0 sl_driver
XLslN5 0 sl_5 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP5 vdd sl_5 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl5 sl_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN5 0 slb_5 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP5 vdd slb_5 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb5 slb_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_5 bl1_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_5 bl1_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_5 bl1b_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_5 bl1b_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_5 bl2_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_5 bl2_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_5 bl2b_5 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_5 bl2b_5 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 6: stored X
VK6 k6s 0 PWL(0 0 3.00n 0 3.04n {vdd} 5.50n {vdd} 5.54n 0 8.00n 0 8.04n {vdd})
XBK6 k6s k6 vdd 0 buf
VW1_6 w1_6s 0 0
XBW1_6 w1_6s w1_6 vdd 0 buf
VW2_6 w2_6s 0 0
XBW2_6 w2_6s w2_6 vdd 0 buf
XSD6 k6 sle w1_6 w2_6 sl_6 slb_6 bl1_6 bl1b_6 bl2_6 bl2b_6 vdd 0 sl_driver
XLslN6 0 sl_6 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP6 vdd sl_6 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl6 sl_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN6 0 slb_6 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP6 vdd slb_6 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb6 slb_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_6 bl1_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_6 bl1_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_6 bl1b_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_6 bl1b_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_6 bl2_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_6 bl2_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_6 bl2b_6 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_6 bl2b_6 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 7: stored 0
VK7 k7s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK7 k7s k7 vdd 0 buf
VW1_7 w1_7s 0 {vdd}
XBW1_7 w1_7s w1_7 vdd 0 buf
VW2_7 w2_7s 0 0
XBW2_7 w2_7s w2_7 vdd 0 buf
XSD7 k7 sle w1_7 w2_7 sl_7 slb_7 bl1_7 bl1b_7 bl2_7 bl2b_7 vdd 0 sl_driver
XLslN7 0 sl_7 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP7 vdd sl_7 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl7 sl_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN7 0 slb_7 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP7 vdd slb_7 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb7 slb_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_7 bl1_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_7 bl1_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_7 bl1b_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_7 bl1b_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_7 bl2_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_7 bl2_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_7 bl2b_7 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_7 bl2b_7 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 8: stored 1
VK8 k8s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK8 k8s k8 vdd 0 buf
VW1_8 w1_8s 0 0
XBW1_8 w1_8s w1_8 vdd 0 buf
VW2_8 w2_8s 0 {vdd}
XBW2_8 w2_8s w2_8 vdd 0 buf
XSD8 k8 sle w1_8 w2_8 sl_8 slb_8 bl1_8 bl1b_8 bl2_8 bl2b_8 vdd 0 sl_driver
XLslN8 0 sl_8 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP8 vdd sl_8 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl8 sl_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN8 0 slb_8 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP8 vdd slb_8 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb8 slb_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_8 bl1_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_8 bl1_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_8 bl1b_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_8 bl1b_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_8 bl2_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_8 bl2_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_8 bl2b_8 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_8 bl2b_8 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 9: stored 0
VK9 k9s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK9 k9s k9 vdd 0 buf
VW1_9 w1_9s 0 {vdd}
XBW1_9 w1_9s w1_9 vdd 0 buf
VW2_9 w2_9s 0 0
XBW2_9 w2_9s w2_9 vdd 0 buf
XSD9 k9 sle w1_9 w2_9 sl_9 slb_9 bl1_9 bl1b_9 bl2_9 bl2b_9 vdd 0 sl_driver
XLslN9 0 sl_9 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP9 vdd sl_9 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl9 sl_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN9 0 slb_9 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP9 vdd slb_9 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb9 slb_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_9 bl1_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_9 bl1_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_9 bl1b_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_9 bl1b_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_9 bl2_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_9 bl2_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_9 bl2b_9 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_9 bl2b_9 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 10: stored 1
VK10 k10s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK10 k10s k10 vdd 0 buf
VW1_10 w1_10s 0 0
XBW1_10 w1_10s w1_10 vdd 0 buf
VW2_10 w2_10s 0 {vdd}
XBW2_10 w2_10s w2_10 vdd 0 buf
XSD10 k10 sle w1_10 w2_10 sl_10 slb_10 bl1_10 bl1b_10 bl2_10 bl2b_10 vdd 0 sl_driver
XLslN10 0 sl_10 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP10 vdd sl_10 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl10 sl_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN10 0 slb_10 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP10 vdd slb_10 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb10 slb_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_10 bl1_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_10 bl1_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_10 bl1b_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_10 bl1b_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_10 bl2_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_10 bl2_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_10 bl2b_10 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_10 bl2b_10 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 11: stored 0
VK11 k11s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK11 k11s k11 vdd 0 buf
VW1_11 w1_11s 0 {vdd}
XBW1_11 w1_11s w1_11 vdd 0 buf
VW2_11 w2_11s 0 0
XBW2_11 w2_11s w2_11 vdd 0 buf
XSD11 k11 sle w1_11 w2_11 sl_11 slb_11 bl1_11 bl1b_11 bl2_11 bl2b_11 vdd 0 sl_driver
XLslN11 0 sl_11 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP11 vdd sl_11 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl11 sl_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN11 0 slb_11 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP11 vdd slb_11 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb11 slb_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_11 bl1_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_11 bl1_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_11 bl1b_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_11 bl1b_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_11 bl2_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_11 bl2_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_11 bl2b_11 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_11 bl2b_11 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 12: stored 1
VK12 k12s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK12 k12s k12 vdd 0 buf
VW1_12 w1_12s 0 0
XBW1_12 w1_12s w1_12 vdd 0 buf
VW2_12 w2_12s 0 {vdd}
XBW2_12 w2_12s w2_12 vdd 0 buf
XSD12 k12 sle w1_12 w2_12 sl_12 slb_12 bl1_12 bl1b_12 bl2_12 bl2b_12 vdd 0 sl_driver
XLslN12 0 sl_12 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP12 vdd sl_12 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl12 sl_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN12 0 slb_12 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP12 vdd slb_12 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb12 slb_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_12 bl1_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_12 bl1_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_12 bl1b_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_12 bl1b_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_12 bl2_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_12 bl2_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_12 bl2b_12 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_12 bl2b_12 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 13: stored 0
VK13 k13s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK13 k13s k13 vdd 0 buf
VW1_13 w1_13s 0 {vdd}
XBW1_13 w1_13s w1_13 vdd 0 buf
VW2_13 w2_13s 0 0
XBW2_13 w2_13s w2_13 vdd 0 buf
XSD13 k13 sle w1_13 w2_13 sl_13 slb_13 bl1_13 bl1b_13 bl2_13 bl2b_13 vdd 0 sl_driver
XLslN13 0 sl_13 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP13 vdd sl_13 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl13 sl_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN13 0 slb_13 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP13 vdd slb_13 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb13 slb_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_13 bl1_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_13 bl1_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_13 bl1b_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_13 bl1b_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_13 bl2_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_13 bl2_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_13 bl2b_13 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_13 bl2b_13 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 14: stored 1
VK14 k14s 0 PWL(0 0 3.00n 0 3.04n {vdd})
XBK14 k14s k14 vdd 0 buf
VW1_14 w1_14s 0 0
XBW1_14 w1_14s w1_14 vdd 0 buf
VW2_14 w2_14s 0 {vdd}
XBW2_14 w2_14s w2_14 vdd 0 buf
XSD14 k14 sle w1_14 w2_14 sl_14 slb_14 bl1_14 bl1b_14 bl2_14 bl2b_14 vdd 0 sl_driver
XLslN14 0 sl_14 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP14 vdd sl_14 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl14 sl_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN14 0 slb_14 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP14 vdd slb_14 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb14 slb_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_14 bl1_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_14 bl1_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_14 bl1b_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_14 bl1b_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_14 bl2_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_14 bl2_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_14 bl2b_14 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_14 bl2b_14 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
* column 15: stored 0
VK15 k15s 0 PWL(0 {vdd} 3.00n {vdd} 3.04n 0)
XBK15 k15s k15 vdd 0 buf
VW1_15 w1_15s 0 {vdd}
XBW1_15 w1_15s w1_15 vdd 0 buf
VW2_15 w2_15s 0 0
XBW2_15 w2_15s w2_15 vdd 0 buf
XSD15 k15 sle w1_15 w2_15 sl_15 slb_15 bl1_15 bl1b_15 bl2_15 bl2b_15 vdd 0 sl_driver
XLslN15 0 sl_15 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslP15 vdd sl_15 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCsl15 sl_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLslbN15 0 slb_15 0 0 sg13_lv_nmos w=6.8u l=0.13u     ; load: 17 rows of 0.4 um AOI NMOS gates
XLslbP15 vdd slb_15 vdd vdd sg13_lv_pmos w=17u l=0.13u ; load: 17 rows of 1.0 um AOI PMOS gates
XCslb15 slb_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1_15 bl1_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1_15 bl1_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl1b_15 bl1b_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl1b_15 bl1b_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2_15 bl2_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2_15 bl2_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF
XLbl2b_15 bl2b_15 0 0 0 sg13_lv_nmos w=3.4u l=0.13u     ; load: 17 rows of 0.2 um access-gate junctions
XCbl2b_15 bl2b_15 0 cparasitic c=8.5f ; wire load (est.) 17 rows x 0.5 fF

XPS wl
+ bl1_0 bl1_1 bl1_2 bl1_3 bl1_4 bl1_5 bl1_6 bl1_7 bl1_8 bl1_9 bl1_10 bl1_11 bl1_12 bl1_13 bl1_14 bl1_15
+ bl1b_0 bl1b_1 bl1b_2 bl1b_3 bl1b_4 bl1b_5 bl1b_6 bl1b_7 bl1b_8 bl1b_9 bl1b_10 bl1b_11 bl1b_12 bl1b_13 bl1b_14 bl1b_15
+ bl2_0 bl2_1 bl2_2 bl2_3 bl2_4 bl2_5 bl2_6 bl2_7 bl2_8 bl2_9 bl2_10 bl2_11 bl2_12 bl2_13 bl2_14 bl2_15
+ bl2b_0 bl2b_1 bl2b_2 bl2b_3 bl2b_4 bl2b_5 bl2b_6 bl2b_7 bl2b_8 bl2b_9 bl2b_10 bl2b_11 bl2b_12 bl2b_13 bl2b_14 bl2b_15
+ sl_0 sl_1 sl_2 sl_3 sl_4 sl_5 sl_6 sl_7 sl_8 sl_9 sl_10 sl_11 sl_12 sl_13 sl_14 sl_15
+ slb_0 slb_1 slb_2 slb_3 slb_4 slb_5 slb_6 slb_7 slb_8 slb_9 slb_10 slb_11 slb_12 slb_13 slb_14 slb_15
+ eval en0 ps_miss vdd 0 preselect
XTM sle eval vdd 0 timing
* loads
XEVN 0 eval 0 0 sg13_lv_nmos w=25.6u l=0.13u         ; load: 16 more words' EN0 (1.2 um) and PS_MISS (0.4 um) nand2 NMOS gates
XEVP vdd eval vdd vdd sg13_lv_pmos w=25.6u l=0.13u   ; load: their PMOS gates
XCEV eval 0 cparasitic c=40f ; wire load (est.) EVAL over 17 rows
XLE1 en0 en0l1 vdd 0 inv wn=1u wp=2u                 ; load: segment A1's EN buffer (ml_share XIEB)
XLE2 en0 en0l2 vdd 0 inv wn=1u wp=2u                 ; load: segment B1's EN buffer
XLPM ps_miss pml vdd 0 inv wn=0.3u wp=3.0u           ; load: one NOR5 input (0.3 um NMOS, 5 x 0.6 um PMOS)

.save v(vdd) v(sle) v(xps.ps_match) v(eval) v(en0) v(ps_miss) v(sl_3)
.control
tran 2p 10.6n
meas tran vd find v(vdd) at=1n
let vh = vd / 2
let v10 = 0.1 * vd
let v90 = 0.9 * vd
let margin = 1
let tev = 0
let ten = 0
let pmm = 0
let enm = 0
let ok = 1
* matching searches S2 (4.0 ns) and S4 (9.0 ns)
foreach ts 4.0 9.0
  let t0 = $ts * 1e-9
  let t1 = t0 + 1.24e-9
  meas tran tsle when v(sle)=$&vh rise=1 from=$&t0
  meas tran tpm when v(xps.ps_match)=$&vh rise=last from=$&t0 to=$&t1
  meas tran tev1 when v(eval)=$&vh rise=1 from=$&t0
  meas tran ten1 when v(en0)=$&vh rise=1 from=$&t0
  meas tran pm1 max v(ps_miss) from=$&t0 to=$&t1
  let margin = (margin = 1) ? tev1 - tpm : min(margin, tev1 - tpm)
  let tev = max(tev, tev1 - tsle)
  let ten = max(ten, ten1 - tsle)
  let pmm = max(pmm, pm1)
  meas tran en1 max v(en0) from=$&t0 to=$&t1
  if en1 < v90
    let ok = 0
  end
end
* missing searches S1 (1.5 ns) and S3 (6.5 ns)
foreach ts 1.5 6.5
  let t0 = $ts * 1e-9
  let t1 = t0 + 1.24e-9
  meas tran en1 max v(en0) from=$&t0 to=$&t1
  meas tran pm1 max v(ps_miss) from=$&t0 to=$&t1
  let enm = max(enm, en1)
  if pm1 < v90
    let ok = 0
  end
end
meas tran slf trig v(sl_3) val=$&v90 fall=1 from=4n targ v(sl_3) val=$&v10 fall=1 from=4n
meas tran slr trig v(sl_3) val=$&v10 rise=1 from=6.5n targ v(sl_3) val=$&v90 rise=1 from=6.5n
let eval_margin_ps = margin * 1e12
let ps_miss_on_match_vdd = pmm / vd
let t_sle_to_eval_ps = tev * 1e12
let t_sle_to_en0_ps = ten * 1e12
let en0_on_miss_vdd = enm / vd
let sl_edge_ps = max(slf, slr) * 1e12
echo "eval_margin_ps = $&eval_margin_ps"
echo "ps_miss_on_match_vdd = $&ps_miss_on_match_vdd"
echo "t_sle_to_eval_ps = $&t_sle_to_eval_ps"
echo "t_sle_to_en0_ps = $&t_sle_to_en0_ps"
echo "en0_on_miss_vdd = $&en0_on_miss_vdd"
echo "search_ok = $&ok"
echo "sl_edge_ps = $&sl_edge_ps"
.endc
