* decml ref4: 4-bit reference for the sense latches, ratiometric to VDD (plan, section 3; DR1, DR11, R11).
* A passive rppd string from VDD to VSS: 100 identical units, one by one, with a dummy unit at each
* end of the row. Taps t0..t15 sit 18 to 33 units up: tap k = (18 + k)/100 VDD, window 0.18 to
* 0.33 VDD, LSB 0.01 VDD. To move the window, move units between the bottom (18) and top (67)
* sections; the string stays 100 units.
* Unit w=4.5u l=1u: ~73 ohm at tt (57 sheet + 2 x 7.8 contact), 7.3 kOhm in all: string 164 uA
* at tt, 197 uA at ff_hot (bcs, hot: the most), 137 uA at ss_cold; <= 200 uA at every corner.
* VREF's time constant (R11): a tap at ~0.3 VDD sees 0.21 x 7.3k = 1.5 kOhm of string (1.65k at
* ss_cold) plus one mux switch (~0.15-0.25 kOhm), into the bank's 64 hold caps (~60 fF, 5 fF of wire
* each) and the VREF wire, ~4.5 pF: 6.9 ns at tt, 6.0 at ff_hot, 7.9 at ss_cold (benches/unit/ref4.sp).
* At <= 200 uA the string's share is fixed by power, f(1-f) VDD / I_string: 4 ns needs <= ~2.3 pF on
* VREF (~30 fF a latch with its wire) or ~2x the string current.
* Mux: one NMOS switch per tap onto VREF (one switch in series, not a 4-deep tree), selected by
* a one-hot decoder: CODE1..0 and CODE3..2 predecoded to four lines each (nor2 of the phases),
* then a nand2 and an inverter per tap driving its switch. NMOS alone: every tap is below
* 0.45 VDD, so each switch keeps >= 0.55 VDD of gate drive.
* Junction areas: as/ad/ps/pd left at 0; the kit's sg13_lv wrapper computes them from w and ng
* (0.34 um diffusion end). rppd body terminals go to VSS.
.include blocks/gates.sp

.subckt ref4 CODE3 CODE2 CODE1 CODE0 VREF VDD VSS

* Code phases: complement and true of each bit, unit inverters (two predecoder gates each).
XIB0 CODE0 c0b VDD VSS inv   ; complement of CODE0
XIT0 c0b c0 VDD VSS inv      ; true CODE0
XIB1 CODE1 c1b VDD VSS inv   ; complement of CODE1
XIT1 c1b c1 VDD VSS inv      ; true CODE1
XIB2 CODE2 c2b VDD VSS inv   ; complement of CODE2
XIT2 c2b c2 VDD VSS inv      ; true CODE2
XIB3 CODE3 c3b VDD VSS inv   ; complement of CODE3
XIT3 c3b c3 VDD VSS inv      ; true CODE3
* Predecoders: one-hot lines, low pair pl0..3 (CODE1..0), high pair ph0..3 (CODE3..2).
* nor2 of the opposite phases: pl_k high when CODE1..0 = k. 2x: four nand2 inputs each.
XPL0 c1 c0 pl0 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE1..0 = 0
XPL1 c1 c0b pl1 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE1..0 = 1
XPL2 c1b c0 pl2 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE1..0 = 2
XPL3 c1b c0b pl3 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE1..0 = 3
XPH0 c3 c2 ph0 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE3..2 = 0
XPH1 c3 c2b ph1 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE3..2 = 1
XPH2 c3b c2 ph2 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE3..2 = 2
XPH3 c3b c2b ph3 VDD VSS nor2 wn=0.6u wp=2.4u   ; CODE3..2 = 3
* Tap selects: s_k = ph(k/4) & pl(k mod 4); the inverter drives one 8 um switch gate (~12 fF).
XSN0 ph0 pl0 s0b VDD VSS nand2   ; tap 0
XSI0 s0b s0 VDD VSS inv wn=0.6u wp=1.2u
XSN1 ph0 pl1 s1b VDD VSS nand2   ; tap 1
XSI1 s1b s1 VDD VSS inv wn=0.6u wp=1.2u
XSN2 ph0 pl2 s2b VDD VSS nand2   ; tap 2
XSI2 s2b s2 VDD VSS inv wn=0.6u wp=1.2u
XSN3 ph0 pl3 s3b VDD VSS nand2   ; tap 3
XSI3 s3b s3 VDD VSS inv wn=0.6u wp=1.2u
XSN4 ph1 pl0 s4b VDD VSS nand2   ; tap 4
XSI4 s4b s4 VDD VSS inv wn=0.6u wp=1.2u
XSN5 ph1 pl1 s5b VDD VSS nand2   ; tap 5
XSI5 s5b s5 VDD VSS inv wn=0.6u wp=1.2u
XSN6 ph1 pl2 s6b VDD VSS nand2   ; tap 6
XSI6 s6b s6 VDD VSS inv wn=0.6u wp=1.2u
XSN7 ph1 pl3 s7b VDD VSS nand2   ; tap 7
XSI7 s7b s7 VDD VSS inv wn=0.6u wp=1.2u
XSN8 ph2 pl0 s8b VDD VSS nand2   ; tap 8
XSI8 s8b s8 VDD VSS inv wn=0.6u wp=1.2u
XSN9 ph2 pl1 s9b VDD VSS nand2   ; tap 9
XSI9 s9b s9 VDD VSS inv wn=0.6u wp=1.2u
XSN10 ph2 pl2 s10b VDD VSS nand2   ; tap 10
XSI10 s10b s10 VDD VSS inv wn=0.6u wp=1.2u
XSN11 ph2 pl3 s11b VDD VSS nand2   ; tap 11
XSI11 s11b s11 VDD VSS inv wn=0.6u wp=1.2u
XSN12 ph3 pl0 s12b VDD VSS nand2   ; tap 12
XSI12 s12b s12 VDD VSS inv wn=0.6u wp=1.2u
XSN13 ph3 pl1 s13b VDD VSS nand2   ; tap 13
XSI13 s13b s13 VDD VSS inv wn=0.6u wp=1.2u
XSN14 ph3 pl2 s14b VDD VSS nand2   ; tap 14
XSI14 s14b s14 VDD VSS inv wn=0.6u wp=1.2u
XSN15 ph3 pl3 s15b VDD VSS nand2   ; tap 15
XSI15 s15b s15 VDD VSS inv wn=0.6u wp=1.2u

* Dummy units at both ends of the resistor row (layout matching), shorted, no current.
XRD1 VSS VSS VSS rppd w=4.5u l=1u   ; dummy end, same size as a unit
XRD2 VDD VDD VSS rppd w=4.5u l=1u   ; dummy end, same size as a unit

* Bottom section: 18 units, VSS to tap 0 (the window's low end at 0.18 VDD).
XRB1 VSS b1 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB2 b1 b2 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB3 b2 b3 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB4 b3 b4 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB5 b4 b5 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB6 b5 b6 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB7 b6 b7 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB8 b7 b8 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB9 b8 b9 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB10 b9 b10 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB11 b10 b11 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB12 b11 b12 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB13 b12 b13 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB14 b13 b14 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB15 b14 b15 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB16 b15 b16 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB17 b16 b17 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
XRB18 b17 t0 VSS rppd w=4.5u l=1u   ; unit: 1/100 of the string, ~73 ohm at tt
* Tap section: 15 units between the 16 taps, one LSB = 0.01 VDD each.
XRU1 t0 t1 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU2 t1 t2 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU3 t2 t3 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU4 t3 t4 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU5 t4 t5 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU6 t5 t6 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU7 t6 t7 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU8 t7 t8 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU9 t8 t9 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU10 t9 t10 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU11 t10 t11 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU12 t11 t12 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU13 t12 t13 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU14 t13 t14 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
XRU15 t14 t15 VSS rppd w=4.5u l=1u   ; unit: LSB = 1/100 of the string
* Top section: 67 units, tap 15 to VDD (the window's high end at 0.33 VDD).
XRT1 t15 u1 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT2 u1 u2 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT3 u2 u3 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT4 u3 u4 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT5 u4 u5 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT6 u5 u6 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT7 u6 u7 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT8 u7 u8 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT9 u8 u9 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT10 u9 u10 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT11 u10 u11 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT12 u11 u12 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT13 u12 u13 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT14 u13 u14 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT15 u14 u15 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT16 u15 u16 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT17 u16 u17 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT18 u17 u18 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT19 u18 u19 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT20 u19 u20 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT21 u20 u21 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT22 u21 u22 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT23 u22 u23 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT24 u23 u24 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT25 u24 u25 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT26 u25 u26 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT27 u26 u27 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT28 u27 u28 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT29 u28 u29 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT30 u29 u30 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT31 u30 u31 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT32 u31 u32 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT33 u32 u33 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT34 u33 u34 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT35 u34 u35 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT36 u35 u36 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT37 u36 u37 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT38 u37 u38 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT39 u38 u39 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT40 u39 u40 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT41 u40 u41 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT42 u41 u42 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT43 u42 u43 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT44 u43 u44 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT45 u44 u45 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT46 u45 u46 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT47 u46 u47 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT48 u47 u48 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT49 u48 u49 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT50 u49 u50 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT51 u50 u51 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT52 u51 u52 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT53 u52 u53 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT54 u53 u54 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT55 u54 u55 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT56 u55 u56 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT57 u56 u57 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT58 u57 u58 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT59 u58 u59 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT60 u59 u60 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT61 u60 u61 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT62 u61 u62 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT63 u62 u63 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT64 u63 u64 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT65 u64 u65 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT66 u65 u66 VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks
XRT67 u66 VDD VSS rppd w=4.5u l=1u   ; unit: same as the taps, so the ratio tracks

* Mux: one switch per tap onto VREF. 8u NMOS: ~0.15 kOhm at 0.35 V, tt; ~0.25 kOhm at ss_cold;
* its 16 drain junctions add ~70 fF to VREF, against ~3 pF of hold caps.
XMS0 t0 s0 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 0
XMS1 t1 s1 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 1
XMS2 t2 s2 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 2
XMS3 t3 s3 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 3
XMS4 t4 s4 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 4
XMS5 t5 s5 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 5
XMS6 t6 s6 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 6
XMS7 t7 s7 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 7
XMS8 t8 s8 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 8
XMS9 t9 s9 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 9
XMS10 t10 s10 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 10
XMS11 t11 s11 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 11
XMS12 t12 s12 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 12
XMS13 t13 s13 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 13
XMS14 t14 s14 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 14
XMS15 t15 s15 VREF VSS sg13_lv_nmos w=8u l=0.13u   ; tap 15

.ends ref4
