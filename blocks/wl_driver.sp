* decml word-line driver (plan: "Blocks and ports"): WL = SEL & WE.
* Load: a word of 80 cells (16 psel_cell + 64 tcam16t), four 0.2 um access gates (~1 fF) and ~1 fF
* of wire per cell: ~200 fF with the gates at full swing. Junction areas: left at 0, computed by the
* kit's wrapper.
.include blocks/gates.sp
.subckt wl_driver SEL WE WL VDD VSS
XNA SEL WE wlb VDD VSS nand2 wn=2.0u wp=2.0u      ; first stage, taper ~4 into the driver
XDR wlb WL VDD VSS inv wn=4.0u wp=8.0u            ; ~200 fF (gates + wire) in ~150 ps 10-90%; 2/4 um gave 300 ps
*                                                   and a 1 ns write cycle keeps only ~400 ps of WL high
.ends wl_driver
