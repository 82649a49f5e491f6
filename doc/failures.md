# Design failures

Each failure met while building decml, with its cause and fix. Figures are from the schematic
(first-cut transistors, estimated wire loads) at the corner named, from the run named.

## The whole search path at first-cut transistors

- **Segment unpowered in long instance lines.** A bench node named `vdd` (the name of the supply
  .param) past about the 98th node of an instance line became a new, unpowered node: ngspice 45
  reads such a token as a parameter there. It hit the segment (106 nodes), pre-select (102),
  replica (105) and word lines. Found in the segment unit bench, reproduced in small decks of 100
  to 150 nodes (a node at position 95 is read right, at 99 wrongly). Fix: the
  benches' supply node is `vd`, the swap net is `swp`, and the word names its core supply port
  `VDDC`, so no node past that position is named like a parameter.
- **Flipped StrongARM latch too slow** (~250 ps SAE to output, tt): the 1 x 0.3 um PMOS pair gives
  ~65 uA into ~7 fF output nodes. Fix: a double-tail latch whose PMOS pair charges ~2 fF and whose
  NMOS pair regenerates (blocks/sense_latch.sp).
- **35 mV kick residue with a 20 fF hold cap:** the share device still conducts at V0, so the
  latch's kick lands on C(ML_a) + C(ML_b), not C(ML_b) alone. Fix: hold cap matched to
  C(ML_a) + C(ML_b), ~34 fF (segment unit bench, tt). It costs bank VREF capacitance: see
  docs/review.md, DR11.
- **ML_b miss read as a match** (tt) when the share waited for ML_a to pre-discharge: an ML_b miss
  only has the time after the share to pull ML_b down. Fix: the share starts at EN.
- **Slow EN buffer** (75-90 ps over two inverters): MP1, MN3, the first t_sense stage and the hold
  gate now take EN_IN directly.
- **Undersized SAE buffer** (segment unit bench): the first three-inverter buffer took ~40 ps a stage off
  the slow stack ramp, so SAE came 110 ps after the chain. Fix: tapered sizes.
- **MATCH glitch of 0.30 VDD at ss_cold** (segment unit bench): an output inverter with a 1.5 um
  pull-up and a 0.4 um pull-down tripped high and passed the losing side's dip. Fix: a 1 um
  pull-down, trip near 0.45 VDD; the glitch is 0.02 VDD there.
- **A regenerating first stage that did not regenerate**: cross-coupled NMOS on the double-tail's
  first-stage nodes could not overcome the 2 x 0.2 um PMOS pair (~210 ps, no gain). Dropped.
- **PMOS-input StrongARM slower still (340 ps)**: its cross-coupled PMOS wait for the pair's drains
  to pass |Vtp|. Dropped in favour of the double-tail latch.
- **A 96 ps SAE edge from a single inverter** let the latch's tail come on late. Fix: the tapered
  SAE buffer above.
- **Key flop too slow** (pre-select unit bench): the shared dffp's clock buffers, weak
  slave gate and Q -> QB -> SL chain took 350 ps from SLE to SL at tt. Fix: sl_driver has its own
  flop, a master latch and one slave per polarity, each driving its search line through a taper.
- **Timing replica never reset** (fs_cold): its slave returned only through a 0.15 um keeper and
  was not reset by the next SLE within 1.2 ns. Fix: reset devices driven by SLE.
- **A late pre-select miss fired EN0**: with a nand4 -> nor4 tree (4.8 um nor4 PMOS, 0.3 um NMOS)
  PS_MATCH fell 100 ps after EVAL on a pre-select miss. Fix: a four-stage tree, and EVAL also waits
  for the miss path.
- **Timing margin far too large**: a full copy of the tree plus a two-stage EVAL driver gave 240 to
  300 ps of margin. Fix: the EVAL gate and driver stand in for the tree's last stages.
- **Search over 1.6 ns at tt with the pre-select in the search path**: SLE -> EVAL was 672 ps at tt
  and 1073 ps at ss_cold (pre-select unit bench), because the key, the AOI22 and the AND tree all
  sat between the SLE rise and EVAL. The specification has the pre-select resolve during
  precharge. Fix: the pre-select columns' key latches are transparent
  while SLE is low (blocks/psl_driver.sp); EVAL follows the segment columns' search lines.
- **Comparator decided on its own kick** (replica unit bench): CP was a 5 fF node
  behind 4 kOhm and took the comparator's kick alone (wrong decision at 28 mV). Fix: the
  comparator's inputs are the hold caps themselves, with 1 um swap switches.
- **Held reference lifted 65 mV**: CN was joined through switches to hold caps smaller than
  C(ML_b); join charge and kick gave a 39 mV error. Fix: CN is the two hold caps, plus a dummy
  switch for the joins' turn-on charge.
- **Comparator clock never rose**: delay stages with l = 1 um had ~12 fF of gate each. Fix:
  l = 0.4 um.
- **Trim read before the replica decided** (ss_cold): the replica decides ~2.1 ns after the SLE
  rise; a read at 1.5 ns (the sense benches) or 2.15 ns (the trim bench) returned code 0. Fix:
  trim search cycles keep SLE high 3 ns and read DECIDE at 2.9 ns; the replica's levels still
  freeze at its own SAE.
- **Replica row overwritten by the next write** (glitch bench): the row select and write
  enable left WL high ~0.15 ns past the next row's data change, so row M took row X's bit 0 and
  stored both D1 and D2, and every trim step read a miss. Fix: WE 0.1-0.55 ns into each 1 ns slot,
  data changes only with WL low.
- **Trim search with shared drivers gave code 0 at ff_hot** (trim bench, three shared sl_drivers
  in the trim phase to save time): cause not found. Fix: 16 drivers in both phases.

## Pre-select resolved in precharge (pre-select unit bench, schematic)

- **EVAL gate too slow for the 330 ps target** (tt): a 2 um nand3 and a 5/10 um driver put EVAL
  145 ps after the replica's search line (SLE -> EVAL 362 ps). Fix: the nand3's inputs and the RF
  flag inverter count as part of the replica column's load, so the nand3 could be 5 um wide and
  the driver 4/16 um (PMOS-heavy); EVAL 330 ps after SLE, margin 87-176 ps over the corners.
- **EVAL stayed high into the next precharge** (ss_cold): the nand3's 0.9 um SLE pull-up took
  ~0.5 ns to drop EVAL, and the RF replica's 0.3 um reset lost to its keeper for > 0.6 ns, so a
  pre-select key arriving after SLE fell could pulse EN0. Fix: 2 um SLE pull-up, 4 um driver
  NMOS, 0.8 um reset; EVAL falls 191-385 ps after SLE.
- **Bench windows ran past the slow corner's edges** (ss_cold): EN0 rose 0.76 ns after SLE, after
  a window fixed from SLE's source, and search_ok read 0. Fix: windows start at the SLE node.
- **SLB two stages behind SL** in the first psl_driver (input inverter, three stages to SLB):
  70 ps more key set-up at tt. Fix: no input inverter, SLB driven straight off the latch node.
- **Word-line pulses too weak in the slice** (slice bench): one write-enable buffer drove 18
  word-line drivers' inputs, WL reached 0.59 V, and word 0 kept its power-up state (both SRAMs of
  a cell at 1: a miss on every key). Fix: a tapered WE driver in the benches.
- **The cascade did not precharge in 0.9 ns** (word bench, tt): after a search where B1
  matched and B2 missed, MISS_B2 was still high at the next SLE rise, so Word_out dipped on the
  next full match. The reset ran in series: EVAL fall 230 ps, EN0 fall 230 ps (0.5 um nand
  pull-up), each segment's SAE waiting for its t_sense chain to reset (~380 ps), the latch reset
  through 0.15 um devices (~300 ps), then the same again in B2. Fix: A2 and B2 are enabled by
  MATCH & EN0, so they reset with EN0; SAE is gated with EN inside ml_share; the latch's reset
  devices are 0.5 um (first stage) and 0.6 um (output stage); EN0's nand pull-up is 1 um.
- **A precharge current that was recharge** (energy bench): the VDDML current read late in a
  0.9 ns precharge (251 uA) was the second segments still recharging ML_a, not a DC path. Fix: the
  energy bench gives the both-halves-miss key a 3 ns precharge and reads the last 1 ns of it.

## Corners and mismatch (schematic)

- **Operating point fails at ss_cold** (glitch bench, the searched run after the trim: "transient op
  failed, timestep too small"). Fix: every generated deck ramps its supplies from 0 in 0.1 ns, so
  the operating point is the all-off state, and the latches reset from their own clocks; the
  first search waits 28 ns for VREF to charge (7 time constants of 4 ns). The glitch bench then
  prints at ss_cold (enable_glitch 0.0027 VDD there).
- **The power-up counted as a clock**: the SLE buffer's output pulses once while the supply ramps,
  and the post script counted five SLE pulses for three searches. Fix: edges before the supply
  reaches 95% are not clocks (decml/post.py; a unit test plants such a pulse).
- **SLE to EN0 at ss_cold, budget 420 ps** (pre-select unit bench, schematic). Three attempts:
  1. EVALB straight from the replica's nand3 onto the bank's line, and a one-stage EN0 gate
     (NOR2 of EVALB and the pre-select's miss) in place of the EVAL driver and the nand2 and
     inverter: 824 -> 739 ps. Cause of what remains: the nand3 drives ~300 fF of 17 words' gates.
  2. The replica tapped at the key flops' slave nodes, the EN0 gate standing in for the search-line
     driver (its margin over the far-end search line stayed 135-315 ps over the corners): 739 ps.
  3. The macro's SLE buffer with a taper of 5 to a 125/250 um last stage: a 32/64 um last stage
     gave a 580 ps edge at ss_cold into the 80 key flops: 630 ps; 660 ps once the EN0 gate was
     sized for the real EN_IN load (a 4 um stacked PMOS gave a 270 ps EN0 edge and slowed the
     segment behind it). Word bench at ss_cold (schematic): 614 ps, from 792.
  The budget stays unmet: SLE to the far-end search line is three stages of ~100-150 ps at ss_cold
  (the flop's slave, its inverter, the column driver), and the EN0 gate must follow with margin.
- **Word_out still low at the next SLE rise** (word bench, ss_cold, full match after a pre-select
  miss): EVALB's 8 um precharge pull-up took 0.6 ns to full swing into the bank's line, so PS_MISS
  and the segments reset late. Fix: 24 um.

## The segment and ref4 drawn

- **A shared constant name** in the layout script broke the cell's DRC and LVS silently. Fix:
  renamed.
- **A size read from the wrong device**: instance names repeat across subcircuits, so the script
  read ml_share_stk's 0.6 um XMN1 for the 2 um share device. Fix: the size reader takes the
  subcircuit.
- **Gate pads too close** (Gat.b): neighbouring compare gates 0.31 um apart cannot both have a pad
  on one side. Fix: pads staggered above and below the strip.
- **Cross-couple spacing**: contact to a cross-coupled gate needs 0.39 um (M1.b and the endcap),
  not 0.255.
- **Estimated wire loads refused by LVS** (cparasitic is an ideal element to the check). Fix: LVS
  compares the layout with the schematic less its estimated wire loads (`make layout` writes it).
- **A MIM under 1.14 um** (the t_sense trim cap) made the PCell draw nothing; the cap is gone.
- **Caps far from their nets**: the t_sense node s1 had 69 um of wire in the first periphery,
  t_sense 593 ps against 266 ps (tt, extracted). Fix: caps beside their nets, bands reordered,
  gates joined in poly and drains in Metal1 across the channel: s1 4 fF.
- **Latch offset from its dummies**: dummies tied to da loaded one side and the first search
  decided wrong. Fix: ABBA + BAAB input pair, mirrored half-latch, shielded input tracks (VREFH had
  7 fF to da).
- **The cell is 27.5 um2** against the plan's 16: the cross-couple Metal1 spacing, the jogs for
  the 0.2 and 0.15 um devices and the Metal2 pitch of six columns set its width. Not fixed: a
  thin-cell 6T with the word line in horizontal poly is the way to the budget.

## The segment's speed on the drawn loads

Figures from the segment unit bench (benches/unit/segment_tb.sp) at ss_cold / sf_hot, on the
schematic with the drawn segment's wire loads (its extracted net capacitances entered as
estimates), unless marked extracted. Budget: 400 ps from EN_IN to MATCH or MISS at ss_cold.

- **The estimates were half the drawn loads**: with the drawn DML (17 fF against 3), ML_b and the
  share and chain nets, the segment took 984 / 728 ps, where the estimated loads had given
  738 ps at ss_cold; t_sense then ran longer than the separation rule needs (+67 / +42 mV).
- **Attempt 1, t_sense cut to the rule** (the chain's gate cap removed, 2.4 um PMOS into sa1):
  907 / 667 ps, rule margin +32 / +11 mV. Kept. Halving the nand2 after it as well left the
  outputs at 0.12 VDD at the next EN at ss_cold; reverted.
- **Attempt 2, latch with the cross-coupled NMOS at the foot** and the da/db-gated NMOS above it:
  867 / 653 ps, but near balance the outputs settle mid-level (MATCH 0.45-0.64 V 780 ps after SAE
  at tt) and the offset rose (mean -12 mV, sigma 7.8 mV at tt, 10 seeds). Rejected.
- **Attempt 3, a released double-tail** (PMOS shunts gated by da/db, cross-coupled inverters on a
  clocked tail): 20 mV resolved in 274-289 ps at ss_cold (from 393), but offset sigma 35-46 mV
  (10 seeds): the second stage starts with SAE, before the first stage has built a difference. A
  self-timed second tail did not resolve at all. Rejected; a second tail started one gate after
  saeb is untried.
- **Attempt 4, latch resizes**: regeneration NMOS at 2 um with a 12 um tail, -10 ps but sigma
  9.8 mV at tt; input L 0.26 um, input 4.8 fF (limit 4) and +60 ps; regeneration NMOS at 4 um,
  sigma 7.4 mV and no gain. At this input capacitance sigma <= 6 mV at tt is not reached.
- **Attempt 5, an earlier share** (the EN phase inverter's NMOS 2.4 um): +20 mV at SAE, traded for
  a shorter chain of 0.8 um stack stages and a 0.6 um share-gate pull-down for the reset:
  872 / 636 ps. Kept.
- **Attempt 6 (bench only), an EN driver three times stronger**: -40 ps; EN_IN's 270 ps edge is
  not the main cost.
- **Attempt 7, hold cap 5.9 -> 6.3 um**: kick residue at ff_hot 10.4 -> 4.4 mV. Kept.
- Result: 872 ps at ss_cold on the schematic, 711 ps extracted (signoff/segment.toml's bench), all
  decisions right at every corner. Why 400 ps is out of reach at ss_cold: EN_IN to the share
  gate at VDD/2 about 190 ps; the share to the rule's separation about 280 ps (one 0.6 um
  two-NMOS compare stack, about 25 uA, on C(ML_a) + C(ML_b) of 45-50 fF against the plan's
  31 fF: 0.55-0.65 mV/ps); SAE to output about 290 ps, 1.7 FO4 (175 ps at ss_cold). The
  separation alone takes about 70% of the budget. A proposed overlap of the second segments was
  reviewed and is not built (doc/design_review.rst).

## The segment drawn, second pass

- **Two bands stacked** (match-line devices in their own band, logic above): ML_b 18.4 fF, DML
  17.4 fF, separation 0.215 VDD at ss_cold extracted, but 4298 um2. Fix: one band with placement
  by connection, 3409 um2, ML_b 15.9 fF, DML 15.1 fF.
- **A riser merged with a gate stub**: the mla riser's track crossed an EN_IN PMOS stub; DRC is
  clean when same-layer shapes merge, LVS found it. Fix: the risers' tracks lowest in the band.
- **Metal4 pad 0.17 um from a stub** (M4.b) on the DML riser. Fix: riser 0.3 um left.
- **Options weighed and left**: DML 0.12 um higher (-0.2 fF DML, +0.3-0.4 fF ML); the word line on
  Metal5 (-2.2 fF DML, +0.5 fF ML_b and a clash with the DML riser); ML on Metal5 (-0.04 fF a cell);
  a 2 um PMOS row (ML_b +0.7 fF, gsh +3 fF); MN2 beside the reset gate (a short, found by LVS);
  EN_IN from the chain's nand pad (EN_IN 16.6 fF, ML_b 17.8).
- **Two fault builds collided** (signoff/segment.toml's faults check, clean-clone run of 901e402):
  F1 and F3 each rebuild the layout in a copy, side by side, and the kit's PCell library writes a
  preprocessed module into the temporary folder and removes it: one build found the file gone
  and failed, so F3 gave no verdict. Fix: `make layout` gives each build its own temporary
  folder (build/tmp).
- **DML and ML_b are mostly array wiring**: per cell about 1.15 fF on ML (half the Metal4 line,
  half the contact stack between the SL and SLB columns) and 2.3 fF on DML, 0.8 of it to the word
  line under it. The ten ML_b cells now tie their stacks' feet to the VSS rail: no DML under ML_b.

## Replica tracking and the trim target

Trim bench (benches/trim.py) on the schematic, nominal unless marked; the segment changed while
these ran (drawn wire loads, resizes), so each figure is of the tree of its run.

- **The replica's miss row froze late** (46-62 mV below the segment's): its share device was
  turned off through the share gate's pull-down ~125 ps after its own SAE. Fix: the share gate
  frozen off sa1, two gates before SAE (ml_share's FRZ input), the rows' FRZ tied high, their
  charge-return devices 1.3 um, and a CQ node so both comparator inputs are alike small nodes:
  both rows within 10 mV of the segment's at every corner (match row -0.5 to -3.4 mV, miss row
  -3.2 to +8.3 mV). The trimmed VREF then still sat 4-21 mV below the midpoint.
- **The comparator's reset kick pulled CP/CQ down ~100 mV** between back-to-back searches, and the
  preset window (~0.4 ns, later none) never restored them; joined only through CP by two 0.3 um
  switches, the rows took ~0.5 ns to meet. Fix: a join gate JG = SAE_M & SAE_X & EN_IN driving the
  averaging switches and a direct 0.5 um M-X join; presets from the comparator's reset to the next
  SAE. The trim then landed 0.3-10.6 mV below the back-to-back midpoint.
- **Each row sampled onto its own 5 fF MIM, then joined**: codes fell to 3 at tt and ss_cold (0.3 um
  sample switches from ~0.35 V sources did not settle at ss_cold; their turn-off dropped the
  sample nodes 60-80 mV). Dropped.
- **A direct join with 0.6 um presets, preset gate unchanged**: code 1-2 at ss_cold: the comparator
  clock falls after the next EVAL rises, so the preset never opened and CP reached -335 mV. Fixed
  by the join gate above.
- **After a long idle the midpoint sits higher** (R9; ss_cold, own pattern): +11 mV after 12.5 ns,
  +13.9 after 47.5 ns, +16.5 after 200 ns, +29.9 from the operating point. The match level moves
  +4.8 to +20 mV (the six ML_a mid-nodes start the search at 594-916 mV: they creep up below
  threshold in precharge); the miss level +17 to +40 mV, because the miss cell's stack charges DML
  (17.4 fF drawn) from ML_a in precharge (370 mV back to back, 851 mV from the operating point)
  and the footer must remove that charge first. With DML at its old 3 fF estimate the midpoint
  moved 24.6 mV at tt. Fix in part: a trim-target offset, a 2.5 fF MIM that steps CN down about
  0.018 VDD at SAE, so the trim centres between the back-to-back and the idle state: worst
  28.0 mV at ss_cold, 29.4 at sf_hot, 22.9 at tt nominal; at ss_cold with 5 samples 18.4-32.4 mV
  (2 of 5 over 30): the one-bit-miss stacks' mismatch (about 15 mV sigma on the miss row) adds
  about 7 mV to the midpoint. Open.
- **reltol 1e-3 in the trim bench**: 40% less CPU but the miss level moved -7 mV; not taken.
- **The trim phase from initial conditions** instead of writing the replica: identical figures,
  no less CPU; not kept.
- **The replica unit bench never worked**: its nets vdd and swap were read as parameters (the
  ngspice trap of long instance lines). Renamed vd, swp.

- **The replica's rows schematic, the segment extracted** (sign-off run of 901e402): the rows
  instantiated the schematic cells, ml_share and latch with the drawn segment's wire loads, and
  sat up to 29 mV off the extracted segment's levels; ref_centre 9 of 25 runs over 30 mV, worst
  49.7 mV. Fix: each row is the segment itself (VREFH brought out as a port, CN = both rows'
  VREFH), so the sign-off simulates the rows extracted as it does the word's segments.
- **The rows' latches fired** (first cut of the above, trim bench nominal): a frozen ML_b has lost
  C(ML_a), so the latch's kick moved it more than CN (two hold caps): both rows read 24-78 mV
  above the segment's levels and VREF trimmed 31-58 mV high. Fix: the latch's clock is a port of
  its own (SAEL), tied to SAE by the word and to VSS by the rows, as the dummy latches were.
- **A node named VDD in the rows' long instance lines** became the parameter vdd (the ngspice trap
  of long X lines): the rows had no supply, DECIDE never changed and the code ran to 15 or 0.
  Fix: the replica's supply is named VDDP.
- **SAE's riser moved for SAEL** (segment unit bench, extracted, ff_hot): with the latch's clock
  split off, SAE reaches the share gate on a riser left of the latch instead of beside ML_b; V0
  fell 18 mV and the separation from 0.142 to 0.135 VDD (rule 0.14), at the same t_sense: the old
  riser's coupling had lifted ML_b at the sense instant. Fix: the t_sense chain's stack stages
  0.8 -> 0.7 um (0.65 um gave 0.146): 0.142 VDD at ff_hot, 0.149 at sf_hot, 0.161 at ss_cold;
  EN_IN to output +16 ps at ss_cold (743 ps).
- **Result** (trim bench nominal, extracted segment and rows, this tree): ref_error 25.1 mV at tt,
  21.0 at ss_cold, 15.5 at ff_hot, 17.8 at sf_hot, 15.6 at fs_cold; the match row -0.5 to
  -15.4 mV of the segment's (-15.4 at ss_cold), the miss row -1.0 to -12.6 mV (-12.6 at ff_hot):
  over the 10 mV budget at those two corners. Open.

## CPU

- **KLU and reltol 1e-3** on the generated sign-off decks (earlier): about half the CPU.
- **The trim phase of the generated decks with static search lines**: a trim holds one key, so
  its columns are held by sl_driver's output stages from the key's level (as the trim bench
  does), the key flops' clock gates left as an estimated load on SLE. Glitch bench at tt: trim
  phase 141 -> 111 CPU-s (-21%), with the decisions unchanged and the code within one step of
  the full drivers' (the level sat at the boundary of two codes). Kept.
- **A 200 ps maximum step** in the judged run (50 ps before): -16% of that run (70 -> 59 CPU-s,
  glitch at tt), figures within 0.5 mV. Kept; 1 ns in the trim phase gained 4%.
- **reltol 2e-3**: 3% less CPU and the code moved; not taken.
- What remains: the trim phase is 16 searches of about 300 timepoints at about 40 ms a point (PSP
  evaluation of ~1250 devices), so each sense bench carries 110-170 CPU-s of trim; only fewer
  searches a step or looser tolerances reach the plan's caps, and both change what is judged.

## Trim logic bench (model/replica_model.sv, benches/trim_rtl_tb.sv, Icarus and Verilator)

- **Unknown outputs read as zero** (found on reading the first bench, before a run relied on it):
  each output was cast to int, which turns X into 0, so an output left unknown would have passed
  wherever 0 was expected. Fix: every check compares four-state (`!==`) with the expected value.
- **A stale FLAG passed the bench**: FLAG was checked only with DONE, so an FSM that did not clear
  FLAG on START (a hand-made mutant of rtl/trim_fsm.sv) gave 0 failures over 192 cases. Fix: FLAG
  is checked at every step's first edge too (low in the first search, the first search's end in
  the second); the mutant then gave 1968 failures in Icarus.

## Trim FSM through the stock flow (flow/trim_fsm/, benches/trim_flow.py)

- **DECIDE's input delay at the search-time limit**: with DECIDE taken at 1.6 ns after the clock
  edge, the path DECIDE -> kept -> the mean -> CODE (seven gates) missed setup by 0.24 ns at the
  slow Liberty (1.08 V, 125 C, 5% derate), OpenSTA on the routed block with its OpenRCX SPEF; the
  flow's repair stopped at -0.34 ns on its global-route estimate (flow run by hand). Fix: the FSM
  reads DECIDE two cycles after a step's second SLE rise, and the replica decides up to 3.2 ns after
  that rise at ss_cold (trim bench), 0.7 ns after the edge one cycle on; the delay is counted from
  that edge and taken as 1.25 ns (half the cycle); trim_flow then gave +0.096 ns setup at the slow
  corner (run trim_flow, no corners; extracted routed logic).
- **Platform tracks**: with the platform's routing tracks (Metal1 and Metal3 at 0.48, Metal2 and
  Metal4 at 0.42 in both directions, off the cells' 0.48 x 0.42 pin grid) and its 5% layer
  adjustment the flow took 375 CPU-s, 292 of them in pin access and detailed routing (by hand,
  same tree); on 0.48 x / 0.42 y tracks with a 30% adjustment, 167 CPU-s. Kept.

## The trim FSM in the loop (d_cosim)

- **Twice the time points with the FSM in the deck**: with rtl/trim_fsm.sv in the glitch deck's
  trim transient through d_cosim and its bridges, the first 40 ns took 1325 time points against 693
  with the code held by sources, even before the FSM's clock started and with DECIDE's bridge or
  the code's bridges removed one at a time (glitch deck at tt, by hand). Cause: ngspice sets trtol
  to 1 in any circuit with XSPICE devices, not 7. Fix: `xtrtol=7` in the sign-off's options and
  in the trim bench: 730 time points for the same 40 ns.
- **DECIDE read too early for the slow corner**: the plan's step (4 settling cycles, two searches,
  DECIDE read on the edge after the second) reads DECIDE 2.5 ns after the second SLE rise, and the
  replica decides up to 3.2 ns after it at ss_cold (trim bench, rep_decide_ns). Fix: the FSM reads
  DECIDE two cycles after that rise (READ = 2), so a step is 7 cycles (17.5 ns) and VREF keeps its 4
  cycles of settling after the code changes.
- **ss_cold trims one code high with the FSM in the loop**: with rtl/trim_fsm.sv in the loop (steps
  of 7 cycles, the first search 4 cycles after START, 8 ns later than the stand-in's), the first,
  unswapped search ends at code 8 where the stand-in's ended at 6 (the swapped search at 7 in both),
  so CODE is 8 against 7 and ref_error 32.0 mV against 21.0 (trim bench, ss_cold, nominal; runs of
  this tree and of a239e8b). In the last trim step at ss_cold the replica comparator's clock is high
  for only ~1.1 ns (it falls with the rows' SAE, after the SLE fall), and with ~1 LSB across its
  inputs the latch's UP output rose just as that clock fell (waveform of the trim deck at ss_cold, by
  hand): a decision left to the clock's fall, which the SR hold then keeps. Not mended here: the
  comparator's clock would have to outlast the rows' reset, a change to the replica's timing that
  goes to review first; ref_centre stays pending with this figure.

## The word model and its bench (model/word_model.sv, benches/model.py)

Figures from the model bench's own decks (extracted segment, schematic periphery), by hand through
`signoff sim` at the corner named, on this tree's circuits.

- **Latch regeneration fitted across VREF steps came out 4 to 97 ps**: two matches with VREF at
  0.235 and 0.275 VDD gave a longer delay at the larger input as often as not (fs_cold: 178 ps at
  130 mV, 200 ps at 113 mV). Cause: the PMOS-input latch slows as its input common mode rises, and
  a VREF step also moves the held reference, which settles over several cycles, so the second point
  differs in more than its input. Fitting over the misses at one VREF instead gave 10-21 ps, and
  -3 ps on a copy with a slow EN0 gate, as the misses' ML_b keeps falling at different rates after
  SAE. Fix: the latch's regeneration time from the latch alone on stiff inputs at the
  characterised midpoint (benches/model_latch.cir, 10-23 ps over the five corners), its offsets on
  the extracted segment at the critical path's own inputs.
- **Held reference still settling in the first searches**: VREFH started at 0 with the supply and
  charges only while EN is low, so it sat 17 mV under VREF in the first search at ss_cold and 9 mV
  in the second. Fix: the hold caps start at VREF (.ic), as the bank's reference has settled long
  before searches once the trim has run.
- **Idle energy 6.4 fJ at ss_cold**: a not-evaluated search right after an ML_b miss took the tail
  of that miss's ML_a recharge (0.1 fJ after another idle search); in a search stream most
  segments idle after idling. Fix: the idle energy is read on the second of two idle searches.
- **NOR5 delay 30 ps long for B2**: characterised on segment X's MISS at B1's input of the NOR5
  (105 ps at tt) while B2 drives the input nearest Word_out (75 ps), whose PMOS stack lets go at
  once. Fix: X's MISS drives the input nearest Word_out, as the last segment's does.
- **B2's enable gate 8% slow on a lumped load**: the gates on B2's EN_IN and the segment's 13.7 fF
  of EN_IN wire, lumped, gave MATCH to B2's EN_IN 107 ps at tt against 99.6 ps into the extracted
  segment; with F2's weak gate the gap reached 42 ps and hid F2 (7-9% at every corner). Fix: the
  timing run carries a segment as B2 (101 ps at tt, 154 against 156 ps at ss_cold); the energy run,
  which reads no B2 timing, keeps the lumped load.
- **Datasheet cycle too short for the slow corner's characterisation**: one segment and B2's gate
  take ~1.5 ns after the SLE rise at ss_cold, so B2's enable never rose within 1.6 ns of SLE high
  under F2, and a slow EN0 gate left X undecided. Fix: the timing searches have SLE high 2.4 ns of
  3.4 (1 ns of precharge, as the critical path's); only the energy searches keep 2.5 ns / 1.6 ns.
- **LFSR stream 12.5 CPU-s in Icarus**: delayed events written as forked automatic tasks. Fix:
  each delayed event is a nonblocking assignment of the search count, dropped when the count has
  moved on (0.87 s a thousand keys; Verilator took 52 s to build the same bench).
- **ref_centre worse over the samples with the FSM in the loop**: 6 of 25 samples over 30 mV
  (14.4-38.7 mV; ss_cold 15.7-38.7, tt 24.5-34.9), against 1 of 25 (14.4-31.4) with the former
  stand-in (trim bench, clean-clone sign-off runs of 49692f0 and a239e8b). The 7-cycle step leaves
  15 ns between a step's searches and the next step's first (12.5 ns before), and the replica's
  held-reference step on CN (0.018 VDD) was sized for the stand-in's timing; with T2 (the
  comparator's decision at its clock's fall at ss_cold) these are the suspects, not yet separated.

## CI's CPU, second pass (R14, RV5)

**The trim's CPU is in its searches (R14, RV5).**
Cause: every trim transient (8 steps, 16 searches) cost 141-246 CPU-s; a SLE-low cycle took 34 time
points, because the FSM's clock was an analog pulse into the input bridge (four breakpoints a cycle,
each restarting the step at ~2 ps) under a 200 ps max step, and the trim bench ran at reltol 1e-4
(1e-3 with trtol 7 put its ML_b levels at SAE 20 mV low: ref_error 45 against 25 mV at tt). A
shorter trim step (SETTLE 3) and searches from an initial-condition VREF were weighed: once the idle
cycles cost 5 points, a cycle less a step saved nothing (169.5 against 168.6 s) and flipped the
swapped search's near-tie at code 8 at tt, and the 28 ns VREF wait costs under 4 s a run.
Fix: the FSM's clock a digital d_osc into d_cosim; a 500 ps max step in the trim transients; the
trim bench's trim transient at reltol 1e-3 with trtol 1 (the same steps and codes at all five
corners, replica levels within 0.8 mV), its judged searches kept at 1e-4. Measured (trim bench,
93a3397 against fe3cbe6): 268 -> 207 CPU-s at tt, 303 -> 192 at ss_cold, 275 -> 220 at fs_cold, ref_error
and codes identical; the glitch's trim transient 141 -> 115 s at tt, 151 -> 138 at ss_cold, its
figures identical. A search cycle still takes ~195 time points: the 16 searches are ~73% of a trim.

**r7 on the trim bench: B2's latch decides after the capture at ss_cold** (trim bench before the key latches and the SLE tree were merged; see the word's timing below for the figures of the merged tree).
Cause: the row moved from the glitch bench (segment A1, EN from the EN0 gate) to the trim bench's
draw (B2 at its worst stored patterns, EN through a copy of B2's enable gate with B1's MATCH held
high). At ss_cold (nominal) SLE -> EVAL 757 ps (the launch replica), EVAL -> EN 308, EN -> SAE 420,
SAE -> MATCH 280: 1.77 ns against SLE's 1.6, so all 12 decisions come 131-206 ps after the capture's
read; every one is right once made (margin 83.4 mV). A 5x stronger bench SLE buffer moved the slack
only to -153 ps. sf_hot, fs_cold, ff_hot, tt: 0 errors, slack +142 to +854 ps. Fix: none here: it is
the segment's speed (function at ss_cold, segment_speed).

## The segment's speed, third pass (R16)

Of this pass only the ML_b reset (the first item below) is in the design. The rest, the wider
compare stacks, the 3 um share device, the faster t_sense chain and the larger enable gates, took
one segment from 857 to 815 ps (EN_IN to the next EN_IN, ss_cold, extracted) but broke the trim: the
replica's rows freeze their ML_b as the chain's sa1 rises (FRZ), and with the faster chain the match
row froze 106 mV under the segment's match level at its sense instant (trim bench at tt on that
tree: rep_match_err_mv -105.9, code 5, ref_error 66.2 mV; with the word's timing: code 1 at ss_cold,
below dr1's range). Freezing on the rows' own SAE instead (FRZ tied to SAE) put the match row within
15 mV but the miss row 64 mV low (trim bench at tt, code 3). The replica must be re-timed with the
chain (R3, R13 and R15 are the next step's), so the pass is held back and its figures stay here.

Figures from the segment unit bench (benches/unit/segment_tb.sp) on the extracted segment at
ss_cold unless marked (signoff sim signoff/segment.toml segment_tb).
- **ML_b not reset after a match**: when EN fell the share gate stayed high ~350 ps (XIEB's 0.6 um
  PMOS, a 0.6 um pull-down on 9 fF of gsh), so MP1's recharge of ML_a spilled into ML_b (0.47 V),
  and grst rose only ~750 ps after EN fell: ML_b still 0.197 V at the next search; the match level
  followed the last search by 48 mV (0.337-0.385 V). Fix: XIEB PMOS 1.2 um, gsh pull-down 1.2 um,
  reset NOR 0.3/1.2 um: spread 7 mV, separation 0.161 -> 0.177 VDD. A 2.4 um pull-down and a 1.8 um
  XIEB PMOS reset ML_b faster still but put 26 ps on the share: rejected.
- **Latch output inverters 4/1.5 -> 2.4/0.9 um**: MATCH +7 ps, next EN +15 ps: the MATCH load sets
  that edge, not oa's. Rejected.
- **EN_IN buffered into the chain** (two inverters): t_sense +125 ps. Rejected.
- **Compare stacks 0.6 -> 1.2 um** (the cell 0.6 um taller), chain stacks 0.7 -> 1.4 um: t_sense
  needed 414 -> 381 ps, but V0 0.296 VDD and ML_b still rising 0.55 mV/ps at SAE: the 2 um share
  device had become the limit. With MN1 3 um: V0 0.32-0.35 VDD; 4 um put V0 at 0.361 VDD at ff_hot.
  MN2 0.5 um left 54 mV on ML_b after a match: 0.8 um.
- **The SAE nand's reset from s2** (3.6 um off EN_IN): share -11 ps, but the MISS reset took 860 ps
  (1060 on the schematic, over the 900 ps precharge, MATCH 0.9 VDD at the next search). Reverted.
- **Chain tracking**: per stage ff_hot -> ss_cold slow-down: PMOS rise 2.3-2.6x, stack fall 2.1x,
  the discharge after the share 1.8x; stack stages 2.1 um with fast rises between bring ss_cold to
  0.170 VDD with sf_hot at 0.149 and ff_hot at 0.153 (XI2 PMOS 2.4 um: ff_hot 0.1399; 1.6: sf_hot
  0.1403).
- **F1 at twice the stack width cannot be drawn** with the chain's stages at 2.1 um (4.2 um in the
  sense-timing row: DRC, LVS); on that tree F1 was redefined as the cells' compare stacks left at
  0.6 um under the chain sized for 1.2 um (0.116 VDD ff_hot). With the pass held back, F1 is as before.
- Result: one segment 815 ps from EN_IN to the next EN_IN at ss_cold (661 to MATCH, 599 to MISS),
  857 for the first drawing on the same bench; budget 520. Open: latch, tracking, next enable.

## Key latches, the SLE tree and timings from the pin (R12, R19, RV1, RV4)

- Key latches and the SLE tree (R12, R19, RV1): the key flops' launch sat in the search path. Every
  column now latches its key while SLE is low (blocks/sl_driver.sp, psl_driver.sp: two latch nodes, a
  weak long-channel cross-coupled keeper), on branches of the macro's SLE tree of their own
  (blocks/sle_tree.sp: KCKP for the 16 pre-select columns, KCK for the 64 segment columns, CCK for the
  capture); timing.sp is the pin buffered onto EVALB with no replica. Attempts (preselect_tb, ss_cold,
  schematic, from the pin): one-node latch and the old tree: key to PS_MATCH 1089 ps, DR4 margin -192 ps;
  two-node latch and a stronger key inverter: -11 ps; wider first-level nand4s: slower (the AOI's 2-stack
  pull-up drives them); the pre-select latches on their own branch (opening 158 -> 99 ps after the pin's
  fall): +5 ps only, the key at the 0.75 ns set-up is then last; PS_MATCH from a nor4 of the group misses
  in parallel with the nand4-inv-nand4 path to !PS_MATCH: +77 ps, DR4 taken on the later of both outputs.
- WORD_OUT at the SLE rise after a miss (R19): timed from the pin, WORD_OUT was still 0.25 V at the next
  rise at tt (the segments' MISS resets ~0.35 ns after their EN falls; the old bench's buffered SLE gave
  318 ps more). Fix: the word's NOR5 gated by EVAL (WORD_OUT raised in precharge); EVALB's driver with a
  pre-driver for each device. The capture read 0.4 ns after the pin's fall had not switched (capture
  branch 1/2 um): branch 3/6 um, MATCH read 0.8 ns after the fall.
- SLE pin capacitance: 52 fF at ff_hot with 10 + 9 + 4 um of first stages; 8 + 8 + 4 um: 46 fF.
- Model bench at ss_cold: with the key latches and before the segment's ML_b reset was mended, the
  one-bit miss at segment X's SAE sat at the characterisation's fixed reference (0.235 VDD; 258-327 mV
  against 254-265 mV held), so the bench stopped at ss_cold; a reference at the midpoint of X's levels
  (a first timing run) put it above B2's match level in the critical path (375 against 356 mV at B2's
  SAE): tried and reverted. Cause: X's match level followed the match before it (ML_b not reset in the
  precharge, below). With the ML_b reset mended, model_agreement 1.93% at ss_cold (model bench, e7b0711).
