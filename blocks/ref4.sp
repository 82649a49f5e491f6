* decml ref4: 4-bit reference for the sense latches, ratiometric to VDD (plan, section 3; DR1, DR11).
* .subckt ref4 CODE3 CODE2 CODE1 CODE0 VREF VDD VSS
*
* A passive rppd string from VDD to VSS, 100 identical units (w=2u l=1u, ~164 ohm at tt, ~16.4 kOhm
* in all: ~73 uA at tt, ~61 uA at ss_cold, ~88 uA at ff_hot). Taps t0..t15 sit after 20..35 units,
* so tap k = (20 + k)/100 VDD: window 0.20 to 0.35 VDD, LSB 0.01 VDD, around the simulated midpoint
* of the match and one-bit-miss ML_b levels (~0.27 VDD at tt). The window is placed by the bottom
* section (20 units) and the top section (65 units); to move it, move units between the two (the
* string stays 100 units, the LSB stays 0.01 VDD). Every unit is instantiated one by one (no m)
* with one dummy unit at each end of the row, so all units see the same neighbourhood.
* Output resistance at the window's middle: 0.27 x 0.73 x 16.4 k = 3.2 kOhm from the string, plus four
* series NMOS switches (~0.3 kOhm each at tt, ~0.5 kOhm at ss_cold): ~4.4 kOhm at tt, < 8 kOhm budget.
* Mux: a 4-level binary tree of NMOS pass switches, CODE0 at the taps, CODE3 at VREF; only two
* switches load VREF. NMOS alone suffices: every tap is at most 0.35 VDD, so each switch keeps
* ~0.65 VDD of gate drive (0.7 V at ss_cold), and a PMOS half would be nearly off at these levels.
* Decoder: each code bit gives its complement and its true phase through two inverters, so the
* tree's gates (8 x 4u on the worst phase, ~50 fF) do not load the CODE inputs.
* Junction areas: as/ad/ps/pd left at 0; the kit's sg13_lv wrapper computes them from w and ng
* (0.34 um diffusion end). rppd body terminals go to VSS.
.include blocks/gates.sp

.subckt ref4 CODE3 CODE2 CODE1 CODE0 VREF VDD VSS

* Decoder phases: 2x inverters for the ~50 fF of switch gates on each phase.
XIB0 CODE0 c0b VDD VSS inv wn=0.6u wp=1.2u   ; complement of CODE0, 2x for 8 switch gates
XIT0 c0b c0 VDD VSS inv wn=0.6u wp=1.2u      ; true CODE0, 2x for 8 switch gates
XIB1 CODE1 c1b VDD VSS inv wn=0.6u wp=1.2u   ; complement of CODE1, 4 gates
XIT1 c1b c1 VDD VSS inv wn=0.6u wp=1.2u      ; true CODE1, 4 gates
XIB2 CODE2 c2b VDD VSS inv wn=0.6u wp=1.2u   ; complement of CODE2, 2 gates
XIT2 c2b c2 VDD VSS inv wn=0.6u wp=1.2u      ; true CODE2, 2 gates
XIB3 CODE3 c3b VDD VSS inv wn=0.6u wp=1.2u   ; complement of CODE3, 1 gate
XIT3 c3b c3 VDD VSS inv wn=0.6u wp=1.2u      ; true CODE3, 1 gate

* Dummy units at both ends of the resistor row (layout matching), shorted, no current.
XRD1 VSS VSS VSS rppd w=2u l=1u   ; dummy end, same size as a unit
XRD2 VDD VDD VSS rppd w=2u l=1u   ; dummy end, same size as a unit

* Bottom section: 20 units, VSS to the first tap (places the window's low end at 0.20 VDD).
XRB1 VSS b1 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB2 b1 b2 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB3 b2 b3 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB4 b3 b4 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB5 b4 b5 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB6 b5 b6 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB7 b6 b7 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB8 b7 b8 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB9 b8 b9 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB10 b9 b10 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB11 b10 b11 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB12 b11 b12 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB13 b12 b13 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB14 b13 b14 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB15 b14 b15 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB16 b15 b16 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB17 b16 b17 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB18 b17 b18 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB19 b18 b19 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
XRB20 b19 t0 VSS rppd w=2u l=1u   ; unit: 164 ohm at tt, 100 in the string
* Tap section: 15 units between the 16 taps, one LSB = 0.01 VDD each.
XRU1 t0 t1 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU2 t1 t2 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU3 t2 t3 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU4 t3 t4 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU5 t4 t5 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU6 t5 t6 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU7 t6 t7 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU8 t7 t8 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU9 t8 t9 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU10 t9 t10 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU11 t10 t11 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU12 t11 t12 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU13 t12 t13 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU14 t13 t14 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
XRU15 t14 t15 VSS rppd w=2u l=1u   ; unit: LSB = 1/100 of the string
* Top section: 65 units, last tap to VDD (places the window's high end at 0.35 VDD).
XRT1 t15 u1 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT2 u1 u2 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT3 u2 u3 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT4 u3 u4 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT5 u4 u5 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT6 u5 u6 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT7 u6 u7 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT8 u7 u8 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT9 u8 u9 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT10 u9 u10 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT11 u10 u11 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT12 u11 u12 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT13 u12 u13 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT14 u13 u14 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT15 u14 u15 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT16 u15 u16 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT17 u16 u17 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT18 u17 u18 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT19 u18 u19 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT20 u19 u20 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT21 u20 u21 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT22 u21 u22 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT23 u22 u23 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT24 u23 u24 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT25 u24 u25 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT26 u25 u26 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT27 u26 u27 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT28 u27 u28 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT29 u28 u29 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT30 u29 u30 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT31 u30 u31 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT32 u31 u32 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT33 u32 u33 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT34 u33 u34 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT35 u34 u35 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT36 u35 u36 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT37 u36 u37 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT38 u37 u38 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT39 u38 u39 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT40 u39 u40 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT41 u40 u41 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT42 u41 u42 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT43 u42 u43 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT44 u43 u44 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT45 u44 u45 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT46 u45 u46 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT47 u46 u47 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT48 u47 u48 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT49 u48 u49 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT50 u49 u50 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT51 u50 u51 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT52 u51 u52 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT53 u52 u53 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT54 u53 u54 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT55 u54 u55 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT56 u55 u56 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT57 u56 u57 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT58 u57 u58 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT59 u58 u59 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT60 u59 u60 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT61 u60 u61 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT62 u61 u62 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT63 u62 u63 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT64 u63 u64 VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks
XRT65 u64 VDD VSS rppd w=2u l=1u   ; unit: same as the taps, so the ratio tracks

* Mux tree: 4u NMOS switches (tap + mux <= 8 kOhm at every corner).
* Level 1 (CODE0): tap pairs -> m1_0..m1_7
XM1_0 t0 c0b m1_0 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_1 t1 c0 m1_0 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_2 t2 c0b m1_1 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_3 t3 c0 m1_1 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_4 t4 c0b m1_2 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_5 t5 c0 m1_2 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_6 t6 c0b m1_3 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_7 t7 c0 m1_3 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_8 t8 c0b m1_4 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_9 t9 c0 m1_4 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_10 t10 c0b m1_5 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_11 t11 c0 m1_5 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_12 t12 c0b m1_6 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_13 t13 c0 m1_6 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
XM1_14 t14 c0b m1_7 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: ~0.3 kOhm at 0.25 V tt, ~0.5 kOhm ss_cold
XM1_15 t15 c0 m1_7 VSS sg13_lv_nmos w=4u l=0.13u   ; 4u: as its pair
* Level 2 (CODE1): m1 pairs -> m2_0..m2_3
XM2_0 m1_0 c1b m2_0 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_1 m1_1 c1 m2_0 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_2 m1_2 c1b m2_1 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_3 m1_3 c1 m2_1 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_4 m1_4 c1b m2_2 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_5 m1_5 c1 m2_2 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_6 m1_6 c1b m2_3 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM2_7 m1_7 c1 m2_3 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
* Level 3 (CODE2): m2 pairs -> m3_0, m3_1
XM3_0 m2_0 c2b m3_0 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM3_1 m2_1 c2 m3_0 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM3_2 m2_2 c2b m3_1 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM3_3 m2_3 c2 m3_1 VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
* Level 4 (CODE3): -> VREF
XM4_0 m3_0 c3b VREF VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1
XM4_1 m3_1 c3 VREF VSS sg13_lv_nmos w=4u l=0.13u   ; as level 1

.ends ref4
