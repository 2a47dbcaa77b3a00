Design failures
===============

Each failure met while designing and integrating the blocks, with its cause and fix. Figures are
from schematic runs at the corner named, except under Ring layout, whose figures come from the ring
extracted from its layout.

Preset DAC
----------

- **Release step on vc.** vc jumped 7 mV when the DAC let go of code 7 (2 mV budgeted). Cause:
  channel charge of the 12 um p-type lvt tap switch. Fix: a half-size dummy switch pair on vc,
  timed like the decoder, so one pair serves every tap (1.1 mV, tt). A dummy at every tap added
  160 fF to vc and was dropped.
- **Off leakage at ss_hot.** 6.4 nA leaked into vc with en = 0. Cause: the standard-threshold
  top switch leaked into the idle string and on through the lvt tap switches. Fix: a high-threshold
  top switch (0.9 nA).
- **Preset bench too slow.** The first whole run of the preset bench took 769 s of CPU at tt
  (run by hand with the sign-off header and cells of tt, schematic), and its fault reruns it at
  every corner. Cause: about 650 transistors, 43% of them in divm, evaluated at every step while
  the ring runs. Every control had a kit buffer, and each hop ran its 640 ns preset window with
  every block (120 s for the hop 5 to 10). Fix: the codes of a band share one simulator session,
  controls come through 100 Ohm alone, loads that are kit flops are reduced to their clock input
  stage, the tables at the window's corners take their step and length from the corner's
  frequencies, and the preset window runs without divm, which is held in reset through it. The vc
  that the window hands to the release run was the same to 10 nV as with every block (1.3484277 V,
  hop 5 to 10, tt). The bench now takes 500 s at tt, 330 s at ss_hot and 428 s at ff_cold
  (``signoff sim``, the machine loaded with other work). The figure at tt is over 8 minutes
  because four tables are taken there at the window's corners.
- **Device bypass moved the ring.** ``.option bypass=1`` cut the time spent loading devices by 38%
  but moved code 7 from 1019.6 to 958.1 MHz (tt, one static point, schematic). Fix: the option is
  not used.
- **Table read fast after the start.** A first version of the preset bench counted each code from
  4 ns after the ring started and measured each hop from 8 ns after its release run started. At
  ss_hot the hop 5 to 10 came out 0.44% below the table's code 6, with the DAC settled to 0.1 uV
  (``signoff sim``, ss_hot, schematic). Cause: the ring's p-side bias node (pbias) rose from 0.872
  to 0.884 V over about 20 ns after the start, as the oscillation shifted its level, and the period
  of code 6 rose from about 1065 to 1077.5 ps with it. At code 2 it still moved after 40 ns. Fix:
  the release run starts 25 ns before release, and each code of the table is counted from 10 ns
  over an even number of periods, because the divide-by-two on ck makes alternate periods differ
  by about 4 ps. Starting the release run from the mean pbias of the preset window changed the hop
  frequencies by less than 0.01%, because the window's coarse steps put pbias at another level,
  and was dropped. The table still reads fast against the hops: 0.13% (code 7) and 0.54% (code 2)
  at ss_hot, 0.01% and 0.15% at tt, -0.02% and 0.19% at ff_cold, with release steps of at most
  1.2 mV in the hops (``signoff sim``, schematic). Each further 10 ns of wait costs about 3 s a
  code, 120 s over the five tables at tt.
- **Fault run stopped the bench.** With the DAC's code bits 0 and 1 crossed (the planted fault), the
  preset bench stopped on "volts must rise" at tt instead of printing a failed figure. Cause: the
  hop's start point was read from the table in code order, and the crossed decoder puts the
  table's vc out of that order. Fix: the start point is read from the table's points in order of
  vc, which lie on the ring's own curve. The fault then gave 45.12% at tt (every M on the
  fallback code 3 after cal_fail, ``signoff sim`` on a patched copy, schematic).
- **Preset bench the longest fault job.** In the sign-off run on 71899b6 the preset bench took
  631 s of CPU at tt, against 386 s at ss_hot and 383 s at ff_cold. Cause: at tt the
  recalibration window has four far corners inside the specification's range (one at ss_hot and
  one at ff_cold), and their tables ran one after another on two simulator sessions. The check of
  the band below ran alone after each table's codes, at the search's 15 ps step. Most operating
  points went through plain Newton and then dynamic and true gmin stepping, and some at 120 C
  through source stepping as well. Fix: the far-corner tables share one pool of three sessions,
  the band-below check goes into a session with the codes at a step set from the corner's own
  search, and every operating point starts with gmin stepping (``.option noopiter``). Counts,
  codes and hops stayed the same at all three corners, frequencies moved by under 0.006%, and
  error_pct moved from 8.0326 to 8.0322% at tt and by under 0.001 point at ss_hot and ff_cold.
  The bench now takes 397 s of CPU and 161 s of wall time at tt (432 s and 259 s before), 243 s
  and 113 s at ss_hot (254 s and 158 s), and 274 s and 146 s at ff_cold (266 s and 156 s), in
  ``signoff sim`` runs of 3589f46 and c794d9c, schematic, with other work on the machine. The same
  unchanged bench took 531 s at tt when the machine was busier, so a few percent is within noise.
- **Preset bench still over 300 s at tt.** Of its 397 s, 214 s go to the 36 static points of the
  four far-corner tables, about 6 s a point, and 115 s to the three hops (``signoff sim``, tt,
  schematic). One session of three points run again on its own spent 0.4 to 1.7 s a point on the
  operating point and 3.3 to 4.9 s on the transient at 600 to 950 steps. Attempts:

  1. Counting each code from 5 ns instead of 10 ns left every count the same and moved error_pct
     by 0.0016 point at tt, but it saved 6 s in the corner table and nothing measurable in the
     far-corner tables, and it reads the table further from the ring's settled level. Dropped.
  2. The window deck of the hop 5 to 10, run again on its own with a step limit of 50 ps or 30 ps
     instead of 100 ps, took 60 s instead of 66 s at ff_cold, and with 1 ns it took more steps at
     tt (8464 against 8176), because Newton failures at the ring's edges set its cost. vc at the
     hand-off moved by under 20 nV. Dropped.
  3. No table point can be left out. The controller's rise check reads all eight counts and
     every threshold sums two neighbouring counts, so each count can change some choice.
- **Preset row passed by where 1 GHz falls.** At ff_cold codes 6 and 7 of band 0 stepped by 1.2200,
  a midpoint error of 9.909%, and error_pct read 9.755% with 0.245% to spare (preset bench,
  commit 02f3906, extracted ring of the first drawing). A tie at M = 10 (counts 288 and 352) keeps
  code 6 at 9.76%, where code 7 would read 10.09%. The bench now prints the tie case through the RTL
  controller, the margin to the limit and the worst midpoint error of the steps that hold a target,
  and the ring's steps are held by code_step_max.

Output buffer
-------------

- **High time moved with ref.** At ss_hot the ring clock's high time on clk_out changed by 53 ps
  with the level of ref. Cause: an AND-OR-invert mux whose pull-up strength depended on the
  unselected input. Fix: a gating NAND for each clock and an output NAND.
- **Runt on a switch.** A 138 ps pulse reached clk_out when bypass changed right at a ck edge.
  Cause: the TSPC retiming flop sampled a moving input and its middle stage stayed half-switched
  for a cycle. Fix: a kit flop on ck's falling edge retimes the request first, so the TSPC flop
  sees it settled a period later.
- **Duty cycle at ff_cold.** clk_out ran at 46.5% duty. Cause: the slow high-threshold p devices of
  the kit inv_16 into 200 fF. Fix: a final inverter of the project's own with standard devices.
- **Bench: timestep too small.** ngspice stopped on a source current. Cause: trapezoidal ringing
  of an ideal source straight on a gate. Fix: 100 Ohm in series with every bench source.
- **Bench: input duty.** ck reached the buffer at 47.6% duty through one kit inverter. Fix: two
  inverters in the bench driver.

Phase detector and pump
-----------------------

- **Charge at zero phase.** The pump put -2.7 fC (-116 ps) into vc at zero phase, vc 0.9 V, tt.
  Cause: both switches of each steering pair were nearly off at the mid-rail crossing of their
  gates, so the tails slewed and dumped charge into vc. Fix: cross-coupled request logic that makes
  before it breaks, with the final gates sized to balance the charge (+0.07 fC).
- **Charge at the ends of the vc range.** +3.7 fC at vc 0.35 V and -2.4 fC at 1.45 V. Cause: the
  single-stage replica amplifier left the dummy 12 to 18 mV off vc, and tail charge sharing near
  source compliance costs about 0.3 fC a mV. Fix: a two-stage amplifier with complementary inputs
  (offset under 2 mV).
- **Pump current after a scale change.** 2% low 640 ns after the change at ss_hot, with a 46% dip
  just after it. Cause: legs switched off at the rail lost and regained channel charge on the
  long-L bias lines, and disabled legs loaded the tail. Fix: every leg always conducts and is
  steered to the tail or the dummy.
- **Charge gain at large phase errors.** 0.82 and 0.88 of Icp dt at +-5 ns. Cause: the class-A
  output stage sources only 10 uA, so the dummy drooped 60 to 190 mV and tail charge was shared
  back into vc. Fix: a class-AB output pushed through a capacitor (0.96 and 0.97).
- **Lock window spread.** The inwin window ran from 0.83 to 1.53 ns over corners with a MIM and
  res_high_po delay. Cause: the kit pairs high resistance with high capacitance, so RC moves by
  +37% and -29%. Fix: an nfet gate capacitor in place of the MIM (0.98 to 1.33 ns).
- **Simulation time of unit arrays.** The pump drawn as 63 separate unit devices a side made it
  435 devices, most of the loop's simulation time. Fix: each leg is one device of 2^k fingers of
  the unit. Under the sign-off start-up settings this gives the same currents and zero-phase charge
  within 0.03 fC. Without ngbehavior=hsa a 32-finger device gives 1.55 times the current of 32
  units, so the pump is simulated only with those settings.
- **Replica amplifier ringing.** The dummy overshot a 20 mV step of vc by 51% at tt and 55% at
  ff_cold and rang near 25 MHz (vc 0.9 V, ``pump_step`` bench, schematic). Cause: the Miller
  network of 0.29 pF and 7.4 kOhm left too little phase margin. Fix: 0.60 pF and 32 kOhm, which
  gave 2.7% at ff_cold. With the larger input pairs of the static-phase fix below, the
  capacitor went to 1.0 pF (0.12% at ff_cold, under 0.001% at tt and ss_hot).
- **Filter resistor off nominal.** R1 read 12.04 kOhm at tt on the kit model, cut from the sheet
  resistance alone. Fix: L = 50.9 um (12.00 kOhm, tt).
- **Pump bench: dummy railed from the operating point.** One tt mismatch sample read 5.1 ns of
  static phase, with the dummy 1.1 V under vc. Cause: with the PFD enabled from time zero the
  operating point left the up flop set, so the up legs fed vc while the down legs pulled the dummy
  to ground. The amplifier's output source gives only about 10 uA at rest and had not lifted it
  after 20 ns. In the loop the preset holds the PFD in reset through cp_en, so this is a bench
  start. Fix: the bench holds cp_en low through the operating point.
- **Static phase under mismatch.** Four tt samples of the pump bench gave 29 to 87 ps, with the
  amplifier's offset up to 10 mV at vc 0.45 V, the low end, where the p pair carries the
  amplifier. Fix: four times the
  input-pair area (n W = 8, L = 4; p W = 16, L = 4), steering switches at L = 0.5 so that their
  threshold mismatch moves the tails less, and a nor2_2 driving the up-dummy switch. Over 16
  samples of the pump bench the worst was then 83.9 ps at tt, 83.5 ps at ss_hot and 84.1 ps at
  ff_cold (schematic), with offsets within 5.6 mV. Over the 96 points of tt and ss_hot, 87% of the
  spread is common to the three vc points of a sample, and a fit to offset and current mismatch
  explains 8%. This points at timing skew between the up and down steering edges (PFD flops and
  switch drivers), which does not depend on vc.
- **Replica amplifier short of input range when hot.** At ff, 1.71 V, 125 C the dummy sat 11.62 mV
  above vc at 0.25 vdd (``pump_step`` at the crossing ff_hot_low, schematic), and 40.9 mV at 0.20
  vdd. Cause: the n pair was off there, and the lvt p inputs ran in triode because the first
  stage's output and the p load sat above vc plus their 0.35 V threshold. Fix: standard-threshold
  p inputs of the same size, which take a drain up to about 0.9 V above vc. On the way two faults
  of the high end turned up. At ss with low passives the narrow n-pair loads put the n input in
  triode at 0.8 vdd (64.6 mV), and at ff, 1.89 V, the n input had too little drain room. Fix: the
  n loads twice as wide and the output device at L = 3. The worst offset from 0.20 to 0.80 vdd is
  now 0.94 mV at tt, 0.48 mV at ss_hot and 1.86 mV at ff_cold (``pump_step``, commit 1432827,
  schematic), and static phase over 16 samples is 74.1, 74.3 and 82.4 ps.
- **Replica amplifier at the passive crossings.** The offset is still 3.10 mV at ss_passive_low
  (0.20 vdd) and 4.94 mV at ff_passive_high (0.80 vdd), against the 3 mV of the project's own row
  (``pump_step`` at those crossings, commit 1432827, schematic). Cause: the first stage's output
  is the output device's gate voltage, whose current follows iamp from 3.3 to 8.8 uA over the
  corners. The low end wants it low and the high end high, so both crossings cannot be met with
  this stage. A folded-cascode summing stage or a steadier output current would be needed. These
  crossings are listed in the pending list.
- **Pump bench at the wrong scale.** The pump bench ran at cp_scale 31 while the controller sets
  as little as 14 (M = 5 at ff_cold), so static phase read 74.1 to 82.4 ps (fresh-clone CI on
  03a842f, schematic). Fix: the bench takes the least scale that the RTL controller sets from the
  corner's committed ring table, which gave 112.7, 111.0 and 113.3 ps at tt, ss_hot and ff_cold
  (``signoff sim`` pump, commit 2de68b8, schematic, 16 samples, tables of the first drawn ring).
  The amplifier's step bench stays at 31, because with the PFD idle every leg's current flows into
  the dummy whatever the scale; at 14 its overshoot and offset moved by at most 0.04 points and
  0.01 mV (tt and ff_cold, schematic).

Ring and bias
-------------

- **Span moved with corner.** With lvt stage inverters the span was 1.7 to 2.3 at ss_hot against
  2.6 at tt. Cause: at low current the stage delay follows the inverter thresholds, so ss_hot
  compressed and ff_cold expanded. Fix: standard-threshold inverters with long p starvers (L = 1).
- **Ring stalled at low current.** Oscillation stopped, and frequency per unit current changed up
  to 3 times with 1 to 30 fF on the starver drains. Cause: charge sharing between the starver node
  and the stage load, with too little stage gain at the balance point. Fix: the stage load is the
  next stage's gates, and the starvers are smaller against it.
- **Tuning done under other simulator settings.** Sizes tuned in plain ngspice ran 12% slow under
  the sign-off start-up file. Cause: multi-finger devices pick other model bins with
  ngbehavior=hsa. Fix: every bench runs with the same start-up settings (flashlock/ngspice.py).
- **Devices that do not simulate.** Some geometries abort at some corners (pfet_01v8 W = 4, nf = 4,
  L = 0.15 at ff_cold; nfet_01v8 W = 6, nf = 3, L = 1). Cause: gaps in the kit's model bins. Fix:
  single-finger band switches, other sizes moved, every device checked at three corners.
- **Beta multiplier latched low at ff_cold.** iamp settled at 1.2 uA. Cause: a pfet_01v8 L = 2
  mirror put its gate level with the n side (0.64 V), so the start-up device stayed on. Fix: lvt
  mirror devices, a stronger start-up sense and a weaker pull-up.
- **vco bench stopped at ss_hot.** "Timestep too small" at the stop time. Cause: a sliver of a
  last step. Fix: the stop time is a whole number of ns and steps come from a fixed set.
- **Band spans apart by band and by corner.** The spans between codes 0 and 7 ran from 2.47 (band
  3) to 2.92 (band 0) at tt, 2.31 to 2.89 at ss_hot and 2.74 to 3.24 at ff_cold (vco bench on
  commit 1a5cbdc, schematic). Cause: the band scaled the whole ring current, and frequency per unit
  current falls at the top of the upper bands (band 3 reached 1.7 GHz at tt), so they compress.
  Fast devices compress less, so ff_cold spanned most. We made three attempts, each judged on vco
  bench decks for bands 0 and 3 at codes 0 and 7, run by hand (schematic):

  1. n starvers three times wider at the same current. Bands 0 and 3 both spanned 2.72 at tt, but
     only because the p side then ran at a third of the n current, and a bias with that split put
     ck at 26% duty. Dropped.
  2. A share of the fixed current that the band does not scale, fed straight into the nbias diode,
     so the upper bands see a larger vc part. Bands 0 and 3 matched at tt (2.79 both), but the
     ring stopped at code 0 at ss_hot and ff_cold once the starver drains carried their wire loads
     (next note). With that mended, band 0 still spanned 2.87 at ss_hot and 3.22 at ff_cold.
  3. A standard-threshold vc device in place of the lvt one. Its threshold rises at ff_cold and
     falls at ss_hot, which works against the ring's compression: band 0 spanned 3.54, 3.28 and
     3.27 at ff_cold, tt and ss_hot, against 3.22, 2.96 and 2.87 with the lvt device.

  Fix: 2 and 3 together, with the degeneration and the two fixed shares tuned for a span near 2.7.
  The first such ring (commit 53a69f9) spanned 2.716 to 2.761 at tt, 2.643 to 2.748 at ss_hot and
  2.811 to 2.899 at ff_cold. After the noise rework below, a first tuning gave 2.911 in band 2 at
  ff_cold, and a 3% larger degeneration brought the ring to 2.649 to 2.882 over the corners
  (commit 4260f80). The ring scaled for noise (commit 51f1ba2) spans 2.672 to 2.762 at tt, 2.681
  to 2.745 at ss_hot and 2.784 to 2.885 at ff_cold (vco bench, schematic), so ff_cold keeps 0.5%
  to the row. Band search picks band 1 at tt, band 2 at ss_hot and band 0 at ff_cold, where the
  old ring picked 0, 1 and 0.
- **Ring stopped with starver-drain wire loads.** With 4 fF on each starver drain, our estimate
  for the drawn ring's contacted joints between starver and switch, the ring stopped at band 0,
  code 0 at ff_cold, and so did the ring of commit 1a5cbdc. At 3 fF it ran at 362 MHz, at 2 fF at
  335 MHz and with none at 305 MHz, so these loads alone move f/I by up to 19% before it stops.
  Cause: charge sharing between the starver drain and the stage output, as in the stalled ring
  above, now with the drain's share raised by its wire. Fix: a MIM capacitor on each stage output
  (10 fF, then 13 fF once the ring was scaled for noise), with the ring current raised to keep the
  range. The 4 fF loads stay in the schematic.
- **Reworked ring at the crossings.** The vco bench at the crossings (schematic, commit a465839)
  found no band reaching 1 GHz at ss_cold (869.8 MHz at code 7 of band 3), band 0 stopped at code
  0 at ff_hot_low, and the spans ran from 2.28 to 3.17. Cause: the standard-threshold vc device
  that holds the span over the signed-off corners turns on late when cold and slow, and the spans
  still move with the transistors against the degeneration resistor. Fix: none yet; the case is
  in the pending list. The ring with its bias chain doubled (commit dcf4cb7) misses the same rows
  there (866.6 MHz at ss_cold, spans 2.28 to 3.17, band 0 stopped at ff_hot_low).
- **Band span at the crossings.** The vco bench at the crossings (``make crossings``, schematic,
  ring of commit 1a5cbdc, before the span rework above) missed both span rows (2.6 to 2.9). Every band of ss_cold spanned 2.31 to 2.33, and band search
  ended in band 3, the last one. At ff_hot_low the spans ran from 2.18 (band 3) to 3.70 (band 0),
  at ss_passive_low from 2.11 to 2.69, and at ff_passive_high from 2.96 to 3.32. Cause: not traced
  here. The span depends on both the transistors and the degeneration resistor, and the crossings
  move the two apart. Range and overlap were met at every crossing. Fix: the span rework above.
  The crossings record gives the reworked ring's figures.
- **Ring slow when cold and stalled when fast and hot.** On the ring of commit dcf4cb7, band 3's
  code 7 reached only 866.8 MHz at ss, 1.71 V, -40 C, so no band reached 1 GHz, and at ff, 125 C
  band 0 stopped at codes 0 to 3 (1.71 V) and 0 to 5 (1.89 V) although its code 7 reached 1 GHz
  (``ring`` bench at the twelve points of its own configuration, commit 69f3003, schematic). The
  spans ran from 2.45 to 3.49. Cause: the stage inverters were standard-threshold devices at L =
  0.15, so the delay followed (Vtn + abs(Vtp)) / vdd, from 51% of vdd fast and hot to 96% slow and
  cold, and the sign-off corners pair slow with hot and fast with cold, the middle of that spread.
  The vc device's Vgs set the span, so the span moved with threshold and supply. Attempts, each
  judged on codes 0 and 7 of every band at the twelve points with short transients:

  - Low-threshold stage inverters with the band-independent share removed and the band-scaled fixed
    share at 54 times the bias current. Band 0's code 0 fell to about 190 MHz or stopped at 9 of
    the 12 points, because too little current was left.
  - The fixed share at 70 times and the summing diode at 138 units. The spread of one band and code
    came down to 1.47 to 1.86, but the span ran from 1.88 to 3.01, and code 0 sat at 501 MHz at ss,
    1.71 V, -40 C. The standard-threshold vc device raised the span by about 0.3 from 1.71 to 1.89 V.
  - A low-threshold vc device and wider inverters. The span spread tightened to 1.92 to 2.51 and
    the spread to 1.36 to 1.66, with the whole range too slow.
  - Three more trims of the fixed share and the scale. Coverage failed by 0.4% at ss, 1.71 V,
    125 C in each.
  - One current-fed rail shared by three low-threshold stages, decoupled by 4 pF, with a native
    vc follower referred to a quarter of vdd and a restorer ahead of div2 and the buffer. It held
    the spread to 2.0 and the span to 2.50 to 2.87, but left 0.3% of coverage at ff, 1.71 V, 125 C,
    found a false operating point at one code, and its current fold gave 51 ps at ff_cold in the
    noise budget. It was dropped.
  - The vc-to-current stage three times larger for less noise, with the fixed share and the
    summing diode tuned again. This is the ring now in the design.

  Fix: the stage inverters are low-threshold devices (p at L = 0.35, the shortest that the kit's
  pfet_01v8_lvt model takes), the fixed share is 65 times the bias current and scaled by the band
  with the vc share, and the vc-to-current device is a low-threshold device three times its old
  size. The ring runs at every code of the chosen band at all twelve points, and codes 0 and 7 of
  that band cover 500 MHz to 1.0 GHz with a margin of at least 2.2% (ss_hot corner, 125 C, 1.89 V,
  code 7 at 1022 MHz) (``ring`` bench at every corner, commit babc5e8,
  schematic). The spread of one band and code over the twelve points is at most 1.92. Ring power
  at 1 GHz rose from 2.39 to 5.60 mW at tt (``vco`` bench), because both low-threshold devices of
  a stage conduct through each edge.
- **Span of a band depends on the band.** On the reworked ring the spans run from 2.42 (band 3) to
  3.10 (band 0) at tt, 2.06 to 2.73 at ss_hot and 2.86 to 3.43 at ff_cold (``vco`` bench, commit
  babc5e8, schematic), against the project's own rows of 2.6 to 2.9, and the
  worst code step of the chosen band is 1.178 at tt and 1.200 at ff_cold against 1.16. Cause: the
  current span is the same in every band (2.34 to 2.58), but the frequency rises faster than the
  current at low current and compresses at the top of band 3 when cold, so band 0 spans about 1.2
  times more than band 3. The old ring hid this with a share of current that the band did not
  scale, which the plan now rules out. The preset still holds: 8.43% at tt, 7.32% at ss_hot and
  7.22% at ff_cold (``preset`` bench, same commit). Probes of one stage showed that the band
  mirror holds its weights and that the frequency follows the starver current alone. The shape
  comes from the stage: at low current both low-threshold devices of a stage conduct longer
  (charge a cycle falls from 286 fC at band 0, code 0 to 195 fC at band 3, code 7, tt), and at the
  top of band 3 the n starvers and the p-side copy run into triode, so the p side gets 12% less
  current than the n side at tt. Attempts on the three sign-off corners:

  - The starver mirror twice as wide: the band spread of the span (greatest over least) went from
    1.28, 1.33 and 1.21 to 1.30, 1.35 and 1.19 at tt, ss_hot and ff_cold.
  - The same without stage capacitors: 1.39, 1.44 and 1.25.
  - Standard-threshold stage devices: spans of 1.7 to 2.4, with heavy compression.
  - The wider starver mirror with stage capacitors of 38 fF: 1.20, 1.25 and 1.12, but ss_hot's
    spans still run 2.35 to 2.94 and ff_cold's 3.10 to 3.47, the code-0 margin at ss_hot falls to
    3%, and ring power rises by 14 to 18%. Not taken.
  - Larger capacitors, a stage 1.3 times wider, or capacitors alone: the spread fell to 1.03 to
    1.18, but code 7 of band 3 at ss_hot fell to 825 to 983 MHz, under 1 GHz.
  - A stage at two thirds of its width, or a starver mirror three times wider: worse.

  The spread within a band between ss_hot and ff_cold is 1.3 to 1.5, while the rows' window is
  1.115 wide, so the rows need a vc share whose weight follows temperature, which is not built.
  The span rows and the code-step row stay in the pending list.
- **Ring at three times its power budget.** The first drawn ring took 6.76 mW at 1 GHz at tt,
  three quarters of it in bias replication: the starver diodes ran at 1.72 times a starver's
  current, with a whole p-side copy (fresh-clone CI on 03a842f, extracted ring). The attempts:

  1. Diodes at a starver's size, stages and their loads at 0.575, the bias path at a third
     (commit f4f920a). ss_hot at 125 C and 1.71 V fell short: ring_coverage -12.35% (band 3 code 7
     at 877 MHz) with the summing diode at 63.3 units and -1.64% (983.6 MHz) at 47.5 units (ring
     bench, extracted ring). Band 3 there spanned only 1.98.
  2. All of the fixed share moved past the band mirror into nbias through its own p mirror
     (commit 7ebf8ab). A first mirror of standard devices (W = 4 um, L = 2 um) ran out of headroom
     and band 0 at ff_cold widened to 4.28 (probe run on an edited extracted netlist), so the
     mirror is of low-threshold devices at L = 1 um with a 20 um diode. The spans then rose from
     band 0 to band 3 (2.82 to 3.67 at tt), and band 3 at ss_hot stepped 1.269 (vco bench,
     extracted ring).
  3. A fifth of the fixed share back into sum, where the band weights it, starvers at 1.12 times
     their diodes and the band 3 weight at 33 (commit ebc82cd, drawn as of c876460). At 1 GHz the
     ring takes 2.62 mW at tt, 2.72 mW at ss_hot and 2.81 mW at ff_cold, and ring_coverage holds
     at the twelve points with 0.60% to spare at ss, 125 C, 1.89 V (vco bench and ``signoff run
     signoff/ring.toml`` on c876460, extracted ring). The chosen bands span 2.86, 2.63 and 3.18 at
     tt, ss_hot and ff_cold and step up to 1.165, 1.222 and 1.186, so code_step_max and the span
     rows stay open.
- **Noise of the smaller ring.** The noise budget on the reworked ring gave 10.90 ps at tt,
  8.32 ps at ss_hot and 11.07 ps at ff_cold (``bench/noise.py`` on the vco runs of commit 5a9e450,
  extracted ring), against 6.8 to 7.2 ps before, inside the stretch row's 12 ps. The model
  bench's own budget, at its fitted lock point and the controller's scale, gave 10.05, 6.28 and
  12.41 ps (fresh-clone CI on 24cbe91, extracted ring), so the stretch row is missed at ff_cold by
  0.41 ps while the 15 ps row holds. The ring's white and flicker terms (9.96 and 7.01 ps at
  ff_cold) rose with the smaller starvers and diodes, as the fourth review's scaling estimate of
  about 10.4 ps foresaw.

Ring layout
-----------

- **Drawn ring short of range at ss_hot, 1.71 V.** The first extracted ring (commit 3374ec3) ran
  at 0.87 to 0.88 of its schematic at code 7 and hardly moved at code 0, so every band spanned
  less: 2.26 for band 3 at tt against 2.53 on the schematic. ``ring_coverage`` read -3.30% at
  ss_hot's process at 125 C and 1.71 V (band 3 from 516.5 MHz at code 0) and -2.27% at -40 C and
  1.71 V (band 2 from 511.3 MHz). Cause: the drawn starver drains carry 11.5 fF (p) and 6.6 fF (n)
  where the schematic assumed 4 fF, and the stage outputs 17.5 to 19.4 fF of wiring and finger
  coupling, which cost most where the current is largest. Fix: a smaller fixed share (iring at
  0.85 of the bias reference) and shorter degeneration resistors (3.0 um against 3.55 um), which
  widen every band. The row then read 2.33% at the same point and held at all twelve (commit
  706eec2). The wider bands raise the chosen band's code step at tt and ff_cold (the
  ``code_step_max`` row stays open) and leave preset_error at ff_cold at 9.75%.
- **Guard rings between subcells.** Magic refused the kit's guard rings where those of two
  generated devices overlapped in different subcells, and the KLayout deck flagged licon.2 where
  a diode's ring lay on a starver's with another contact row. Fix: rings in the bias cell are kept
  0.1 um apart with n-well painted across each row; in the core, neighbouring rings share one side
  with identical contacts, and Mp2's side on the first starver has its contacts turned off.
- **Open filter resistor.** The snaked res_xhigh_po came from the generator with end contacts but
  no metal, so Rflt was open in LVS. Fix: local-interconnect vias and metal 1 on both ends.
  Its length also extracted at 90.66 um for 12.575 um segments, a grid effect; 12.57 um segments
  give 89.97 um against 90 um.
- **Shorts and small metal.** A band1b riser landed on the fixg riser (moved), via 1 on the 0.23 um
  mirror gate bars broke metal 1 enclosure (bars 0.32 um), unwired gate pads broke metal 1
  minimum area (a bar across each row) and via metal stood out of 0.32 um metal 2 bars (0.36 um).
- **Ring tables could not name the extracted ring.** The table generator looked for the ring's
  netlist as ``ring.KIND.spice`` beside the run, and the sign-off run keeps an extraction as
  ``ring.spice``. Fix: the generator reads the netlist's title and refuses one that is neither.
- **Noise budget named the ring's devices.** The budget grouped device noise by the schematic's
  instance names, which a flat extraction with split fingers does not have. Fix: the devices are
  found by connectivity.
- **Planted pump fault ended the model bench.** With the drawn ring, band search picks band 3 at
  ss_hot, whose gain is low, so M = 10 runs at cp_scale 60. With the pump mirror doubled the model
  no longer relocked after a later hop there, the bench stopped on that hop, and the phase margin
  of ss_hot had no value, so the fault ``pump_mirror_doubled`` was not caught (sign-off run on
  commit fa519d3). Cause: the bench treated a loop that does not relock as a failed measurement.
  Fix: a hop that does not settle gives no relock figure, which fails its rows, while the loop gain
  and noise are still measured. The faulted model then read 41.8 deg at ss_hot (``signoff sim``
  on a patched copy).
- **Model bench fitted short of four bands.** To save CPU the model bench was made to fit the
  ring's bands only up to the one that band search picks, as the loop bench does. Its hop deck then
  failed in ngspice at tt and ff_cold (``.ci/run`` on commit 4cd8889), because the model takes four
  band curves and the loop bench's padding with the chosen band's curve was not carried over.
  Fix: the model bench fitted every band again, as in the sign-off run on commit fa519d3. Since
  commit 9fe516b it fits up to the chosen band once more and gives the bands above that band's
  curve before the hop deck is written, with a test that the deck's parameters carry four curves.
  Its figures at tt and ff_cold came out the same as with every band fitted (``signoff sim``,
  extracted ring).
- **CI over its CPU budget with the extracted ring.** The fresh-clone ``.ci/run`` on de488ef took
  13,536 s of CPU against the 180 CPU-minutes (10,800 s) that a 2-core machine allows. Cause: the
  extracted ring has 122 transistors where the schematic had 40 device instances, which slows
  every bench that runs it, and with every core busy in CI a run can take much more CPU than the
  same run alone (the loop bench's settling run at tt took 181 s alone and 265 and 350 s in two
  fresh-clone runs). Fix, attempt 3: the preset bench loads ck2 with divm's clock gates, the DAC
  fault is caught by a DAC levels bench of a few seconds, the model bench fits the ring's bands up
  to the chosen one, the noise budget takes 20 kicks, the ring, buf and pump benches run shorter,
  and the loop decks use KLU (README, CI time). The fresh-clone run on 03a842f still took 11,874 s,
  so the row stays open. The cuts left to try are fewer extracted devices (wider fingers in the
  ring's bias section) and a vco bench with fewer cycles a point, both of which move the ring
  tables and what is derived from them.
- **Logic cases tied to band 0 at tt.** With the wider bands, band search picks band 1 at tt and
  band 3 at ss_hot, and the logic tests and the not-rising case assumed band 0 and band 2. Fix: the
  case flattens codes 3 and 4 of band 1, and the expected bands follow the tables.
- **Currents over the kit's limits.** The first drawn ring's worst path carried 35.0 times its DC
  limit derated to 125 C at ff_cold (3.30 mA through one via1 cut in the bias cell's vdd column
  against 0.094 mA, band 3 at code 7), 28.3 at tt and 23.1 at ss_hot. Mn1's 2.46 mA passed one via1
  cut and a 0.23 um metal 1 bar, and the core's 0.4 um vss rail carried 6.27 mA (ring_current
  bench, commit 882a41f, extracted ring, with a path table written by hand from the layout
  scripts). Cause: single cuts and minimum rails drawn without current sizing, which DRC, LVS and
  a capacitance-only extraction cannot see. Fix: the redrawn ring has via columns on every
  starver, inverter source and diode finger, a 1.6 um vdd and a 2.4 um vss rail, Mn1 fed on a
  metal 2 strap, and its layout script writes the path table that the bench reads. Mn1's drain
  cuts (five on a 3.33 um finger, with no room for more beside its source cuts) still carry 0.94 mA
  at ff_cold in band 3, 1.99 times the derated limit (ring_current bench, fresh-clone CI on
  24cbe91, extracted ring).

  Attempt 2 took in every path that read above 0.8 in any band, 28 at ff_cold and 20 at tt. Besides
  Mn1's drain cuts they included Mn2's (1.76), Mp2's source metal 2 (1.43), the core's vdd and vss
  rails (1.33 and 1.32), the bias cell's vdd column (1.30), the starver-to-inverter links (1.14)
  and Mp0's drain bar in the bias cell (0.93 in every band) (ring_current bench, commit f2ec978,
  extracted ring). Mn1 and Mn2 now have two via1 columns along the whole drain, stacked with a
  via2 column under a metal 3 plate that meets the nbias strap (Mn1) or Mp2's drain plate (Mn2),
  and a full via1 column on each source with its metal 2 widened outward. Mp2's drains take the
  lower 2.6 um of its fingers under one metal 2 plate, and its sources the rest. The rails are
  2.6 um (vdd) and 3.8 um (vss), the channel's columns 1.6 um, the links 0.64 um and Mp0's drain
  bar 0.32 um. The worst path then read 0.892 at ff_cold, 0.714 at tt and 0.577 at ss_hot (band 3
  at code 7), all on Mn1's drain contacts, where 0.94 mA at ff_cold passes the nine mcon contacts
  that the kit's generator places on a 3.33 um strip (ring_current bench, ``signoff run`` on
  commit 58995e3, extracted ring). A second column of contacts does not fit, because the drain's
  local interconnect would come within 0.17 um of the sources'. The ring runs about 1% slower
  with the wider output wires and drain columns, so ``ring_coverage``'s least margin fell from
  1.37% to 0.41% (tt, 125 C, 1.89 V, band 0 from 351.0 to 1004.1 MHz, ring bench, same run).
- **Path table missed the inverter drains.** The table listed the starvers, the diodes and the
  rails, but not the inverters, whose drains carry the stage current in one direction every cycle,
  so that their mean is the stage current. Rows added by hand read 3.51 on the n inverter's single
  drain cut, 1.75 on the p inverter's two and 1.02 on the ck driver's one (ff_cold, band 3,
  ring_current bench, commit f2ec978, extracted ring). Fix: via columns on every inverter and
  restorer drain, 0.5 um output wires, and rows for them in the table. The table now also gives a
  three-finger device's cuts and widths for its busiest strip, which serves two fingers of three,
  and the mcon contacts of every strip.
- **Wide vss rail against the nbias bar.** At 3.8 um the vss rail counts as wide metal 1, which
  must keep 0.28 um from other metal 1 (met1.3b in Magic, m1.3ab in the kit's KLayout deck), and
  the nbias bar lay 0.195 um above it. Fix: the rail's top edge is 0.115 um above its contact row,
  and Mn1's drain meets the nbias bar on metal 1 rather than through a via whose pad reached down
  toward the rail.
- **Layout slips of the redrawn ring.** Found by the sign-off checks while redrawing: Msd at two
  fingers brought its second gate bar under the metal 1 spacing (back to one 12 um finger); the
  channel's vss pad came 0.12 um from the nbias gate bar; row one came down onto the switch gate
  lines when the summing diode's fingers became the shortest (LVS), so row one is placed from the
  tallest finger; MIM capacitors drawn at 1.83 um were snapped to 2 um by the generator (LVS area
  mismatch); and after Mbd grew to four fingers the band decode's vss line fell past Mcf's ring, so
  the decode's n devices reached vss only through the substrate. The full LVS of
  ``signoff/ring.toml`` on commit c26ea1a caught the last where ``signoff extract`` was silent, and
  Mcf is now 11 um long.
- **vco bench stopped on a slow ring.** The vco bench stopped at band 0 code 0 when the ring ran
  below its first guess, because ngspice reported "out of interval", not "measure failed", so the
  bench never retried (commit f4f920a, tt, extracted ring). The retry now catches both.
- **Current bench stop time.** The first run of the current bench failed at tt with its waveform
  ending "at 1.3e-08 s, short of 1.3e-08 s". Cause: the stop time was rounded up to a whole number
  of steps in floating point, a sliver past the last written point. Fix: the stop time is rounded
  to a whole ns first, as in the ring bench.
- **Span and code step at the crossings.** At the crossing ss_cold the drawn ring's bands span 2.36
  (band 0) to 2.86 (band 3), so ``band_span_min`` (at least 2.6) is missed, and the chosen band 1
  steps up to 1.164 against the 1.16 of ``code_step_max`` (``vco`` bench from ``make crossings``,
  commit 7c7d28a, extracted ring). On the redrawn ring of commit 3a91a78 the five crossings give
  spans from 2.254 (ss_passive_low) to 4.290 (ff_passive_high) and steps up to 1.205 (ff_hot_high
  and ff_passive_high), so every crossing misses one span row and all but ss_passive_low miss the
  step row, while range and overlap are met everywhere (``make crossings``, ``vco`` bench,
  extracted ring). Cause: the fixed share's weight, as at the signed-off corners (Ring and bias);
  why ff_passive_high spans most is not traced. Fix: none yet. The rows stand in the pending
  list with their three attempts, as does the crossing.

Loop integration
----------------

- **Loop bench not settled at ss_hot with the loop factor of 3.5.** The fresh-clone ``.ci/run`` on
  68bf07e stopped the loop bench at ss_hot: the transistor run's phase error moved 5.2 ps over the
  ten cycles before the step, against the bench's own 5 ps, so lock_corners, lock_count, spur and
  model_agreement had no value there (extracted ring, cp_scale 58). Cause: the transistor run
  starts at the settling run's mean error (-4.1 ps) and settles to its own (-22.8 ps) along the
  slow tail of the filter's zero, and 21 locked edges were too few at that gain. Fix: 31 locked
  edges. At ss_hot 26 edges gave a drift of 3.21 ps and 31 gave 1.80 ps, with lock error 26.4 and
  27.3 ps, spur -67.4 and -70.2 dBc and model agreement 3.25 and 3.23% (``signoff sim`` of the loop
  bench at ss_hot on copies of 68bf07e, extracted ring). The step run takes about a fifth more CPU.
- **Kit cells missing from a bench.** Under sign-off the vco bench stopped on "unknown subckt"
  for its kit driver inverters. Cause: the sign-off netlist carries only the kit cells that the
  leaf cells use, while runs by hand included the whole kit library. Fix: each bench adds the kit
  cells it drives or loads with (flashlock/kit.py).
- **Preset DAC taps out of date.** The first string was cut for taps from a straight-line guess of
  the tuning curve. Once the ring was measured the taps moved (for example code 1 from 0.294 to
  0.316 vdd). Fix: the string was re-cut by the rule written in the schematic from the taps fitted
  to the measured curve.
- **Whole transistor loop too slow.** The closed loop of every block on transistors, from the
  preset to 3.2 us, was still running after 25 minutes of CPU at tt. Cause: about 500 devices
  and 1 GHz edges, which hold the time step near 13 ps for the whole run. Fix: the split that the
  plan allows. The settling run has the behavioural ring and dividers, fitted to the table run at
  the corner, and its fastest signals are the 50 MHz clocks. Then 25 reference cycles run with every
  block on transistors, started in lock.
- **Mixed loops with XSPICE were slower still.** The first loop with XSPICE ring and dividers and
  transistor DAC, dividers and buffer took 205 s for 300 ns. Cause: ngspice cuts the truncation
  tolerance to 1 when XSPICE devices are present. Fix: the settling run's ring and dividers are
  analog behavioural sources (a rate from the fitted curve and an integrated cycle count).

- **Repeated printed times refused.** The buf bench failed at tt and ss_hot in the first full
  sign-off run with "time does not rise". Cause: ngspice writes several points at one printed time
  where its step collapses at an edge, and a guard against garbled waveforms took that for a fault.
  Fix: measurements refuse only time that goes backwards. The test cases that had called a
  repeated time garbled were wrong about the simulator and now check that such points are read.
- **Divider bench past its time-out in CI.** The sign-off run of commit 9f4dd41 in CI failed: the
  divider bench had not finished after 20 minutes at tt (about 19.5 minutes a corner on 8 idle
  cores). Cause: 270 input periods a frequency with the time step held at a fiftieth of a period,
  about 23 ms of CPU a point with the kit's continuous models. Fix: 100 counted input cycles
  (5 feedback periods at M = 10, 10 at M = 5, each visiting every state of the swallow counter)
  and 170 periods in all, with the step held at a twentieth of a period. The bench now takes
  5 minutes at tt with the same verdict and restart counts; the divider's power moved by 1%.
  Its time-out is 40 minutes, and the loop bench's 90.
- **Too few feedback edges at ss_hot.** The loop bench's table stopped at band 0, code 0 with three
  feedback edges in its 160 ns window. Cause: the ring runs near 300 MHz there, so the M = 5 feedback
  clock has a 33 ns period. Fix: three edges (two periods) are enough for the frequency.
- **Start probe without the kit's compatibility mode.** The first run by hand of the loop bench
  with its runs side by side gave a lock error of 905 ps and a count error of 1 at tt (schematic).
  Cause: the settling run and the first probe started together in one run folder, and each run by
  hand rewrote the folder's ngspice start-up file, so the probe read it empty and ran without
  ``ngbehavior=hsa``. Its ring ran at 1019 MHz at the lock vc against 999 MHz with the kit's
  settings, and the start point came out 2% slow. Fix: the start-up file is written only when it
  differs, and replaced whole. Sign-off runs name their own start-up file and were not affected.
- **Locked error moved with the start point.** With the transistor runs started from the fit's
  lock point (vc = v1) in place of the settling run's end, the locked run's error at tt fell from
  49.7 to 38.1 ps and its mean from -47.4 to -37.1 ps, and the spur moved from -63.1 to
  -60.6 dBc (loop bench at tt before and after the split, schematic). Cause: 22 cycles do not
  reach the loop's static phase error, so the last ten still carry the start. The mean over the
  step run's first ten cycles is -23.7 ps, and the new start runs at 999.96 MHz on the whole top
  against 1000.12 MHz for the old one. No change was made for it.
  ``lock_error_ps`` at tt is now the settling run's 48.4 ps (49.7 ps before).
- **CI over its CPU time, attempt 4.** The fresh-clone ``.ci/run`` on 24cbe91 took 12,039 s of CPU
  against the 10,800 s that a 2-core machine allows. Cause: the fault pump_mirror_doubled was aimed
  at phase_margin, so it reran the model bench at every corner (about 1,140 s), and the divider,
  vco, ring, preset, buf and pump benches ran on ngspice's default solver. The doubled mirror moves
  no other existing row of a short bench past its limit. It halves the static phase error (28.2
  against 56.8 ps at tt) and moves the amplifier's offset from 0.94 to 1.71 mV at tt, against 3 mV
  (pump and pump_step benches on a patched copy of f2ec978, nominal, schematic). Fix: the pump bench
  prints Icp R over its design value (cp_scale x 0.75 uA into 12 kOhm, scaled with vdd), and the row
  pump_gain holds it within 0.8 to 1.25, since the cp_scale trim corrects Kvco only. The fault reads
  1.917, 1.96 and 1.858 at tt, ss_hot and ff_cold against 1.019, 1.03 and 0.998 without it (pump
  bench, nominal, commit e5100e7, schematic), and signoff's own run of the fault took 39 s for its
  three corners (commit 2fce7c4). The divider, vco, ring, preset and buf benches and the pump
  bench's zero-phase deck run on KLU, and the vco bench's own sweep stops one guessed period after
  its last measured edge. Every printed figure came out the same (README, CI time). KLU saved about
  5% on pump_step (43.3 s against 45.7 s at tt), which keeps the default solver. The whole run was
  not repeated, and the row stays open.

Measurements
------------

- **Count off by one.** count_error gave 41 for an expected 40 when output edges fell exactly on
  reference edges. Cause: float rounding at the half-open window ends decided whether an edge
  counted, and a locked M = 10 output sits within rounding of a reference edge. Fix: the window
  ends move midway between output edges.

Noise budget
------------

- **Phase steps lost in the divider's load.** The first ISF, from 0.25 fC kicks, had an rms value of
  8.0, a DC term of -4.4 and a lone jump to 18.6 (tt, schematic). Cause: the ring's periods
  alternate between 998.0 and 1001.6 ps because the divide-by-two on ck toggles at every other edge,
  and a kick of 0.18% of q_max moved the edges by under 0.5 ps, so an odd or even count of edges in
  a stretch decided the step. The period also still drifted over the first 20 cycles. Fix: the edge
  fit carries an alternating term, each kick is 1.4 fC (1% of q_max), and 30 cycles pass before the
  first kick. Halving the kick then moved the ISF's rms value by 1% and its DC term by 8%, and a
  steady plus and minus 2 uA into n0 moved the frequency by -2.40 MHz/uA against -2.02 MHz/uA from
  the kicks' DC term (tt, schematic).
- **Pump noise scaled as if white.** The pump's part was 1.71 ps at tt. Cause: the on-state noise
  current falls tenfold from 100 kHz to 10 MHz because the pump's bias lines filter the bias block's
  noise, and all of it had been scaled by the pulse duty (0.015). Noise slower than the reference
  passes a 300 ps pulse by the square of the duty. Fix: only the density's floor above a tenth of
  the reference frequency scales by the duty (0.74 ps, tt, schematic).
- **Noise parts of transistors not found.** ngspice names a transistor's noise vectors
  onoise.NAME.PART and a resistor's onoise_NAME_PART, and the reading expected only the second form,
  so every transistor fell outside its group. Fix: both forms are read, and a test case holds one of
  each.
- **Impulse sensitivity lost at ss_hot.** The first model bench run at ss_hot gave 114.7 ps, with an
  ISF of rms 52.0 and DC term -49.8 (``signoff sim`` of the model bench, schematic). Cause: the ring
  at the fitted lock vc ran with a period of 993 ps, and the kick analysis numbers the ring's edges
  from the 1 ns target period, so over about 210 cycles edges were given to the wrong cycle. Fix: the
  model bench moves the lock vc by ring points until the transistor ring runs within 0.1% of 1 GHz,
  and anchors the fitted curve there. The estimate at ss_hot is now 51.4 ps (same bench, schematic).
- **Jitter estimate over the limit.** The budget gives 46.1 ps at tt, 50.4 ps at ss_hot and 45.3 ps
  at ff_cold against 15 ps. These come from ``make noise`` at ss_hot and the same script run by hand
  at tt and ff_cold, on schematics, at the nominal loop (R = 12 kOhm, Icp = 23.25 uA) with band, vc
  and Kvco from the vco bench at each corner. Cause: the ring's bias chain. Its noise referred to vc
  is about 300 to 350 nV/sqrt(Hz) at 1 MHz, which through Kvco gives -76.5 dBc/Hz white and -79.2
  dBc/Hz flicker at 1 MHz in the free-running ring, against -89.9 and -95.8 dBc/Hz from the stages'
  own devices (tt). Twice as many frozen points of the cycle moved the estimate by 0.1%. The largest
  parts at 1 MHz are the fixed-current diode Mfd (28%, half of it flicker), the starver diode Mn1
  (26%) and, on the p side, Mn2 (20%). These are small devices at a few microamps, and vc reaches
  the ring current through a 30 kOhm degeneration, so a small noise current is a large vc error.
  With the loop gain doubled (3.15 MHz, 49 deg) the estimate is still 34.8 ps (tt), so the loop
  alone cannot close the gap. Fix: the ring's bias needs about 10 dB less noise, from larger and
  longer mirror devices at more current, and a filter on the fixed part ahead of the summing node (a
  filter in the vc path would add loop phase). The ring's schematic is not changed by the noise
  budget, so the row stays open in the pending list with the figures above.
- **Jitter estimate, attempt 1.** The starver diodes Mn1 and Mn2 went from a sixth to half of an n
  starver at four times the reference current, and the fixed part was filtered ahead of its mirrors
  by 0.66 MOhm of res_xhigh_po and a 1.7 pF gate capacitor (a corner near 0.15 MHz). A filter there
  adds no loop phase because vc does not pass through it. The budget fell to 18.2 ps at tt, 16.8 ps
  at ss_hot and 19.7 ps at ff_cold (bench/noise.py at the nominal loop on the vco bench run of each
  corner, ring of commit 53a69f9, schematic). At 1 MHz and tt the bias chain still gave -85.0
  dBc/Hz white and -88.0 dBc/Hz flicker against -91.8 and -97.2 dBc/Hz from the stages. Mn1 made
  40% of the nbias noise and Mn2 27% of the pbias noise. The mirrors behind the filter (Mfm and the
  band-independent Mff) made another 20%, because their own noise is not filtered.
- **Jitter estimate, attempt 2.** Mn1, Mn2 and Mp2 went to 0.87 of a starver, with the reference
  branch at 1.75 times its current of attempt 1, and the fixed-part mirrors to L = 4 for less
  flicker. The budget gives 13.8 ps at tt, 13.7 ps at ss_hot and 16.0 ps at ff_cold (bench/noise.py
  on the vco bench run of each corner, ring of commit 4260f80, schematic). Band search picks band 0
  at ff_cold, where the ring reaches 1 GHz at its lowest current, so the stages' own noise rises to
  -88.3 dBc/Hz white at 1 MHz against -92.0 dBc/Hz at tt, with the bias chain at -86.1 dBc/Hz.
  ff_cold misses 15 ps by 6%.
- **Jitter estimate, attempt 3.** The whole ring was scaled by 9/7: every device of the stages and
  the bias chain, the stage MIM capacitors and every current, with the wire loads left as they
  were, and the span retuned. The ring then draws 1.68 mW at 1 GHz at tt, against 0.53 mW for the
  ring of commit 1a5cbdc (vco bench). The budget gives 12.5 ps at tt, 12.5 ps at ss_hot and 13.7 ps at ff_cold
  (bench/noise.py on the vco bench run of each corner, commit 51f1ba2, schematic), which meets the
  specification's 15 ps at every corner but not the 12 ps stretch. At ff_cold the stages give
  -90.8 dBc/Hz white at 1 MHz and the bias chain -87.2 dBc/Hz, of which Mn1 is 40%, the band
  mirror 15% and the two fixed mirrors 17%.
- **Jitter estimate over the limit at ff_cold on the fitted loop.** Once the model bench ran at
  ff_cold, its budget gave 15.96 ps there against 15 ps (ring white 14.0 ps, ring flicker 7.3 ps,
  filter 2.1 ps, pump 0.8 ps), with 13.5 ps at tt and 12.6 ps at ss_hot (``signoff sim`` of the
  model bench, commit 3589f46, schematic). Cause: the 13.7 ps of attempt 3 was taken at the
  nominal pump current of 23.25 uA and R = 12 kOhm with the Kvco of ff_cold, which overstates the
  loop gain there. The controller sets cp_scale 21 at M = 10 at ff_cold (19.2 uA, R = 10.0 kOhm at
  the corner), which gives 1.74 MHz, and the free-running ring at ff_cold is 1.8 dB noisier at 1 MHz
  than at tt (-83.7 against -85.5 dBc/Hz) because band search picks band 0, where the ring
  reaches 1 GHz at its lowest current. A higher cp_scale constant would move the loop off its
  1.8 MHz design point, and scaling the budget's ring terms by hand (white with the inverse of
  the bandwidth, flicker with its square) still leaves about 15.4 ps at 3.3 M.
  Fix: attempt 4 below.
- **Jitter estimate, attempt 4.** The bias chain below the summing diode was doubled in width and
  fingers, so that it carries twice the current at the same current density: the band mirror and
  its switches, the starver diodes Mn1 and Mn2, the p-side diode Mp2 and the fixed share into nbias
  (Mpg, now 2:1 from Mpf). The starvers, the summing diode, the vc device and the filtered fixed part
  stay as they were. The starvers now run at 0.58 of their diode's current instead of 1.16, so the
  noise of the diodes and of the band mirror reaches them at half its former power, while nbias and
  pbias stay within 0.3 mV of the old ring (ff_cold operating points, run by hand). The model bench
  gives 13.92 ps at ff_cold (ring white 12.15 ps, flicker 6.41 ps, filter 2.12 ps, pump 0.77 ps) on
  the same loop as before (cp_scale 21, 1.74 MHz at M = 10), 11.67 ps at tt and 11.18 ps at ss_hot
  (``signoff sim`` of the model bench, commit dcf4cb7, schematic). The row is met at every corner,
  and the 12 ps stretch is met at tt and ss_hot. At ff_cold the free-running ring fell from -83.7 to
  -84.9 dBc/Hz at 1 MHz, and the bias noise referred to vc from 68 to 56 nV/sqrt(Hz) (the budget's
  bias deck at the lock point, run by hand). Mn1 is now 28% of the nbias noise, and the fixed-part
  mirrors Mff and Mfm 24% together.

  The cost is ring power: 2.39 mW at 1 GHz at tt against 1.68 mW, 2.31 mW at ss_hot and 2.39 mW at
  ff_cold (vco bench, same commit). The larger band mirror also loads the summing node, so the path
  from vc to the starver gates lags 0.3 to 0.6 deg more at 1.74 MHz (its -3 dB point fell from about
  100 to 56 MHz for nbias at tt, ac runs by hand). The model's ring is static and does not carry
  this lag. The tuning curves moved by -0.5% to +0.15% (vco bench, worst at code 0 of band 0 at
  ss_hot). The spans are 2.677 to 2.768 at tt, 2.688 to 2.753 at ss_hot and 2.788 to 2.890 at
  ff_cold, so ff_cold keeps 0.35% to the 2.9 row. The string re-cut by its rule from the new band 1
  curve at tt (``bench/vco.py --curve 1``) moves the tap fractions by at most 2.2e-5 and no strip by
  0.01 um, and the calibration counts of band 1 at tt are 129 and 355 as before, so the string, the
  tap fractions and the pump scale table are unchanged. Longer fixed-part mirrors (Mfd, Mfm and Mff
  at L = 8) took a further 0.6 ps off in a budget run by hand. They were left out because they would
  double the gate capacitance on the filtered node, and with it the fixed part's settling after
  power-up, which no bench checks. The preset bench at tt gives 7.79% (``signoff sim``, same commit,
  schematic), against 8.03% before.
- **Kick charge counted at 0.75.** The ring's ISF kicks were trapezoids whose ramps each take a
  quarter of the width, so each kick injected 0.75 of the 1.4 fC that the ISF divided by, and every
  ring term, white and flicker, read 2.5 dB low. Fix: the kick carries its stated charge, and the
  ISF divides by the charge integrated from the PWL that the kick deck itself writes. A test
  integrates that PWL kick by kick and fails on the old height.
- **Jitter estimate with the corrected kicks, attempt 1.** On the ring of attempt 4 above, the model
  bench gives 13.00 ps at tt, 12.42 ps at ss_hot and 15.90 ps at ff_cold (``signoff sim`` of the
  model bench, commit bbb5850, schematic), so ff_cold misses the 15 ps row. At ff_cold the ring
  gives 13.93 ps white and 7.34 ps flicker, of which the bias chain alone is 10.88 ps and the
  stages' own devices 10.08 ps white and 5.28 ps flicker, with the filter at 2.12 ps and the pump
  at 0.77 ps. The loop factor alone cannot close the gap: the budget's loop algebra on the same
  runs gives 15.22 ps at ff_cold with a factor of 3.5, beyond which the least phase margin (M = 5,
  ss_hot) falls under 52 deg. Fix: the ring of the next section.
- **Jitter estimate with the corrected kicks, attempt 2.** On the reworked ring of the section
  above (low-threshold stages, the vc-to-current stage three times larger), at the same loop
  factor of 3.1, the model bench gives 8.15 ps at tt, 6.78 ps at ss_hot and 8.57 ps at ff_cold
  (``signoff sim`` of the model bench, commit babc5e8, schematic). The row and
  the 12 ps stretch are met at every corner.
- **Kick count slipped on a ring off its target.** The noise budget gave 142.5 ps at ss_hot with an
  ISF rms of 141.6 (``bench/noise.py`` on the vco run of commit 7ebf8ab, extracted ring). Cause:
  kick_shifts counts cycles with the nominal 1 ns period, while that run's ring ran at 995.7 ps, so
  the count slipped after about 116 of its 153 edges. The model bench is not affected, since its
  lock point puts the ring within 0.1% of the target. Fix: cycles are counted with the period
  measured over the first stretch, and a missed or extra ck edge fails the run. The model bench at
  ff_cold gives 12.41 ps after the fix as before (``signoff sim`` of the model bench, commit
  7fef235, extracted ring).
- **Jitter estimate over the stretch row at ff_cold.** On the drawn ring the model bench gave
  10.05 ps at tt, 6.28 ps at ss_hot and 12.41 ps at ff_cold, so the 12 ps stretch was missed at
  ff_cold (``signoff sim`` of the model bench, commit 7fef235, extracted ring). At ff_cold the ring
  gave 9.96 ps white and 7.01 ps flicker, the filter 2.24 ps and the pump 0.80 ps. Cause: the
  ring's noise dominates, and the controller set cp_scale 14 to 20 at ff_cold, for a unity gain of
  only 1.71 to 1.86 MHz. Fix: the loop factor went from 3.1 to 3.5.

  We chose the factor with the loop-factor sweep of ``bench/noise.py`` on those three runs. The
  least phase margin hardly moves with it, because the crossover moves towards the geometric mean
  of the filter's zero and pole. The pump's range sets the limit instead. At ss_hot band search
  picks band 3, which reaches 1 GHz at code 7 where the count step is small, so the controller
  sets cp_scale 52 at M = 10 with a factor of 3.1, 62 with 3.7, and the 63 of its six bits from
  3.8 on. With 3.5 it sets 59, which leaves 7% for a smaller count step, and ff_cold gets the
  same cp_scale of 23 at M = 10 as with 3.6.

  .. list-table::
     :header-rows: 1

     * - Factor
       - Unity gain (MHz)
       - Least margin (deg)
       - cp_scale, ss_hot, M = 10
       - Jitter ff_cold, tt, ss_hot (ps)
     * - 3.1
       - 1.71 to 2.05
       - 56.7
       - 52
       - 12.41, 10.05, 6.28
     * - 3.3
       - 1.82 to 2.18
       - 57.0
       - 55
       - 12.08, 9.73, 6.12
     * - 3.5
       - 1.92 to 2.31
       - 57.1
       - 59
       - 11.49, 9.44, 5.92
     * - 3.7
       - 2.03 to 2.44
       - 57.1
       - 62
       - 11.25, 9.19, 5.79
     * - 4.0
       - 2.14 to 2.57
       - 56.9
       - 63, clamped
       - 10.80, 8.75, 5.75
     * - 4.5
       - 2.22 to 2.89
       - 55.1
       - 63, clamped
       - 10.23, 8.30, 5.75

  A larger R with C1 and the C2 plate cut by the same ratio raises the loop gain without more pump
  current. With R 15% higher and a factor of 3.5, the same algebra gives 10.78 ps at ff_cold, 2.17
  to 2.62 MHz and 56.2 deg. It was left out because it moves the DAC's preset settling, and the
  factor alone meets the stretch row.

  The model bench with the factor of 3.5 gives the figures below (``signoff sim`` of the model
  bench, extracted ring, commit 83b6427 at ff_cold and tt, c3a968b at ss_hot). Relock without the
  preset is faster in the wider loop, so the speedup falls to 1.37 at ff_cold (stretch, missed as
  before).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Jitter (ps)
       - Ring white, flicker (ps)
       - Unity gain (MHz)
       - Least margin (deg)
       - cp_scale, M = 5 to 10
       - Relock (us)
     * - tt
       - 9.44
       - 7.72, 5.10
       - 2.01 to 2.31
       - 58.5
       - 18 to 36
       - 1.73
     * - ss_hot
       - 5.91
       - 4.82, 3.01
       - 2.08 to 2.12
       - 58.7
       - 15 to 59
       - 1.75
     * - ff_cold
       - 11.49
       - 9.38, 6.25
       - 1.92 to 2.11
       - 57.1
       - 16 to 23
       - 1.47

  The loop bench at tt with the same factor gives a lock error of 54.5 ps, a count error of 0, a
  spur of -77.8 dBc, 4.02 mW and a model agreement of 3.61% (``signoff sim`` of the loop bench,
  commit c3a968b, extracted ring, cp_scale 36), against 54.6 ps, -86.7 dBc, 4.02 mW and 3.7% with
  the factor of 3.1 (fresh-clone CI on 24cbe91). At ss_hot, where cp_scale is highest (59), it
  gives 23.6 ps, 0, -61.8 dBc, 3.98 mW and 3.55% (same bench and commit), against 22.6 ps,
  -64.7 dBc, 3.98 mW and 3.0% before. At ff_cold (cp_scale 23) it gives 47.6 ps, 0, -74.1 dBc,
  4.38 mW and 3.92% (commit 0cf6d96), against 47.7 ps, -72.6 dBc, 4.38 mW and 3.9% before.

  At the ss_cold crossing the model bench gives 7.82 ps, 1.81 to 2.34 MHz, 58.9 deg and cp_scale
  up to 38, against 8.45 ps, 1.59 to 2.11 MHz and 60.0 deg with 3.1, and relock takes 2.09 us
  against 2.11 us, so the 2 us stretch is missed there with either factor (``signoff sim`` of the
  model bench on the crossings configuration, commits 83b6427 and 7fef235, extracted ring). The
  other crossings give 9.93 ps at ff_hot_low, 10.92 ps at ff_hot_high and 10.63 ps at
  ff_passive_high, with 1.96 to 2.29 MHz, at least 56.7 deg and cp_scale up to 39 (same bench,
  commit 0cf6d96). At ff_passive_high relock takes 2.29 us with either factor, where 3.1 gave
  11.19 ps.

  The stretch row is met at every corner, with 0.51 ps to spare at ff_cold. Doubling the pump's
  currents, as the pump_mirror_doubled fault does, still takes the least margin to 46.1 deg at tt
  and 44.3 deg at ss_hot in the same algebra.

Loop model
----------

- **Feedback edges late by up to a time step.** The first model run locked with its phase error
  held at -492 ps for 30 reference cycles at a time, relocked in 2.71 us and gave a speedup of 0.96
  (tt, model, first run of bench/model.py by hand). Cause: the XSPICE flops see ``fb`` only at the
  analog time points, and with a 1 ns step bound an edge could arrive up to 1 ns late, so pump
  pulses came out in whole steps. Fix: the ring model bounds the step to 0.4 of the time left to
  the next ``fb`` crossing, down to 2 ps. The static error is now -5 ps and the relock 1.61 us, for
  28 s of CPU for cold start and three hops.
- **Count held at zero in the ring model.** The divider's restart pulled the count towards its
  reset value at a fixed rate and never reached it. Cause: OpenVAF reads a variable that is used
  inside its own ``idt`` as zero. Fix: the count is an internal node, so the integral sees its own
  value.
- **Cells file overwritten.** The DAC block bench stopped on an unknown kit buffer. Cause: the
  ring points and the other block benches each wrote their kit cells to one file name in the run
  folder, and the ring's list had only the inverter. Fix: the ring points keep their cells file in
  a folder of their own.
- **Model drifted ahead of the step.** The first stepped loop runs gave ``step_error_pct`` of 18.9%
  at tt and 27.4% at ss_hot. The model's mean phase error before the step was -163 ps and -287 ps
  against -24 ps and -36 ps on transistors (``signoff sim`` of the loop bench, schematic and model).
  Cause: at the start vc the fitted curve ran 0.32% fast at tt (1003.1 against 999.97 MHz), so the
  model pulled in a frequency error through the cycles before the step and was still recovering
  after it. Anchoring the curve at a point of the ring bench did not remove it, because the ring in
  the whole top runs a few tenths of a percent off the ring bench at one vc. Fix: for the
  comparison the curve is anchored at the frequency that the loop's own probe (pump off) measured
  at the start vc. The same transistor waveforms, compared again by hand with that model, gave 5.1%
  (tt) and 6.5% (ss_hot). Fresh loop bench runs then gave 6.0% (tt) and 6.5% (ss_hot).
- **Relock speedup under the stretch goal.** Without the preset the hop from M = 5 to 10 relocked
  in 2.63 us against 1.61 us with it, a speedup of 1.63 against the stretch goal of 3 (tt, model,
  ``signoff sim`` of the model bench). Cause: with Icp at 30 units the pump slews vc by the 0.62 V
  of the hop in about 1.2 us, and the preset leaves a 1.5% frequency error whose phase transient
  takes about 0.9 us to settle. No change was made for it. A smaller preset error needs the
  tighter code spacing that the ring's span rework brings, and the stretch row stays printed as
  missed.
- **No control voltage for 500 MHz on the reworked ring.** The model bench stopped at tt with "the
  curve does not reach 5e+08 Hz" once the reworked ring was merged (``signoff sim`` of the model
  bench, commit a465839 and after). Cause: the reworked ring runs almost flat below about 0.65 V,
  where its standard-threshold vc device turns off, and the cubic through the five ring points
  turns down just below its lowest point (-241 MHz/V at 0.36 V in band 1). The search for vc began
  0.5 V below the fitted span and found the curve above 500 MHz there. Fix: the search looks inside
  the fitted span first (relock 1.41 us, jitter estimate 13.5 ps, tt, model).
- **Static phase error of the model at ff_cold.** On the reworked ring and the repaired pump the
  model settled at -130 ps at M = 10 and -76 ps at M = 5 at ff_cold, -58 ps at tt and -12 ps at
  ss_hot, so at ff_cold no hop read under 100 ps and the bench stopped (``signoff sim`` of the model
  bench, commit 71899b6). The fitted charge at zero phase (+0.80 fC) and the leakage (-4.7 pA)
  accounted for about 45 ps of it. Cause: two faults in the model's detector. The XSPICE ``d_dff``
  has rise and fall delays of its own, 1 ns by default, which added to the 100 ps clock-to-output
  delay and stretched the reset pulse from 250 ps to 1.29 ns, so the fitted charge at zero phase,
  spread over the reset pulse, was injected five times over. Then a 51 ps time step across each
  reference edge put the detector's reference edge up to 46 ps late, because the bridge sees a
  crossing only at a time point. Fix: the flops get 1 ps rise and fall delays, and a small Verilog-A
  module (``edge.va``) bounds the step while ``ref`` is in transit, as the ring model does for
  ``fb``. The model now settles at -34 ps (M = 10) and -25 ps (M = 5) at ff_cold, -16 ps and -18 ps
  at tt, and -3 ps and -7 ps at ss_hot, and the bench runs through at every corner (``signoff sim``
  of the model bench, commit 3589f46, model). A guess that the divider delay, taken at the present
  frequency, moved the feedback edge with the pump's ripple was tested first: taking it at a mean
  frequency moved the static error by less than 0.1 ps, so that change was dropped.
- **Fault that cannot be judged.** The sign-off run failed its faults group on pump_mirror_doubled
  (``.ci/run`` on commit 71899b6). Cause: the fault is aimed at phase_margin, which went unmeasured
  at ff_cold because the model bench stopped there, so no run could show that the fault alone made
  it fail. Fix: the model's detector above. With the model bench running at every corner, the
  fault applied to a copy gives 40.3 deg of phase margin and 3.69 MHz of bandwidth at ss_hot,
  against 53.4 deg and 2.16 MHz without it (``signoff sim`` of the model bench, commit 3589f46).
- **CI over its time.** The same run took 63.8 minutes against 60. Cause: the loop bench's stepped
  transistor run takes 1450 to 1770 s of CPU in one thread at each corner, and the faults run only
  after every bench. Fix: the loop bench runs its long simulations side by side on three workers.
  The transistor runs start from the fit's lock point, probed on the whole top, so they no longer
  wait for the settling run. The stepped run is split into a locked run (22 cycles, for lock
  error, count, power and spur) and a step run (10 locked cycles, the step, 32 cycles) from the
  same start point, with every measured window kept. The loop decks used the KLU solver for a
  while (see the next entry). The step
  run is now the critical path, behind the fit and the two probes.

  We measured the bench on this machine while other jobs ran, with ``signoff sim`` and three
  workers unless the table says otherwise (schematic):

  .. list-table::
     :header-rows: 1

     * - Bench
       - Corner
       - Wall (s)
       - CPU (s)
       - CPU of settle, probes, locked, step (s)
     * - before (commit 3589f46, one worker)
       - tt
       - 1300
       - 1289
       - 154, 158, stepped run 819
     * - split, default solver, two workers (run by hand)
       - tt
       - 874
       - 1452
       - 149, 153, 365, 637
     * - split, default solver
       - ff_cold
       - 1157
       - 1926
       - 224, 217, 471, 846
     * - split, KLU
       - ff_cold
       - 935
       - 1592
       - 180, 179, 397, 661
     * - split, KLU
       - tt
       - 1002
       - 1682
       - 186, 196, 412, 709

  Run side by side with both solvers, the locked run at tt took 375 s with KLU against 480 s and
  gave the same figures to 1e-6 ps. The whole bench at tt moved by 0.13 ps at most with KLU
  (lock_error_ps 48.3, count 0, 3.089 mW, -60.6 dBc, step_error_pct 5.42). At ff_cold KLU moved
  the settling run's error from 44.0 to 38.6 ps and the locked run's from 45.9 to 47.0 ps
  (lock_error_ps 47.0, count 0, -58.2 dBc, 3.291 mW, step_error_pct 5.96). The split moved the
  locked error at tt (see loop integration). A 30 ps step bound for the locked and step runs, from
  the same start point with the probes at 20 ps, took 24% off the step run at tt but moved the
  locked error from 38.1 to 17.1 ps, the spur from -60.6 to -52.4 dBc and step_error_pct from 5.4
  to 12.6%, so the bound stays at 20 ps. The CI run of commit 71899b6 took 1530 s for the stepped
  run at tt against 819 s here, so the loop bench may still take near 30 minutes a corner in CI.

  The sign-off run of commit 269fc60 (``.ci/run`` in a fresh clone, default solver, the ring with
  its bias chain doubled) took 40.5 minutes of wall time and 14,240 s of CPU: 1866 s for the spec
  benches, led by the loop bench at ff_cold (2224 s of CPU, of which the step run 882 s), and 544 s
  for the faults. That is within the 60 minutes but over the 30 that CI aims at. The next run, on
  commit d4d7239 with the same figures, took 45.6 minutes and 15,645 s of CPU (2111 s and 607 s).
- **No operating point with KLU at ff_cold.** The first ``.ci/run`` after the loop bench moved to
  the KLU solver and the ring's bias chain was doubled (commit 5d160e5) hung in the loop bench's
  start probe at ff_cold: dynamic and true gmin stepping and source stepping all failed, with a
  singular matrix at the ring's nbias, and the transient operating point that followed had made no
  progress after 9 minutes of CPU. The same deck with the default solver found its operating point
  by true gmin stepping at once. The KLU runs of the loop bench had been made on the ring before
  its bias chain was doubled, and the probe of the guessed start point, at another vc, converged.
  Cause: KLU's operating point on the new ring at ff_cold, not traced further. Fix: the loop decks
  use the default solver again, for about a quarter more CPU in the locked and step runs. That CI
  run was stopped. Since commit 03a842f the probes and the transistor run use KLU again, with
  ngspice's transient operating point dropped, so that a failed operating point ends the run at
  once and the probe runs again on the default solver. On the drawn ring KLU found the start
  probe's operating point at every corner, by source stepping at ss_hot and near vc = 1.32 V at
  ff_cold.
- **Phase margin judged without the load on vc.** The model bench fitted C2 from the filter alone
  and its ring had no lag from vc. With the load measured by an AC run of every block on vc but the
  filter (0.422, 0.451 and 0.407 pF at tt, ss_hot and ff_cold at 2 MHz, first drawn ring) and the
  lag to the starver gates (single poles of 89, 69 and 107 MHz, from nbias's lag at 2 MHz), the
  least margin over M fell from 55.8, 54.1 and 53.5 deg to 52.1, 49.4 and 50.6 deg (model bench,
  ``signoff sim`` at each corner, the ss_hot run on commit 112c8da), so phase_margin missed at
  ss_hot. Cause: the filter fit left out the pump, the DAC and the ring's vc device, and the ring
  model read vc with no delay. Fix: the model bench measures the load and the pole at run time,
  and the model's C2 and ring carry both. Cutting the C2 plate so that the total on vc is C1/16
  left ff_cold at about 52.7 deg (loop-gain sweep of the fitted blocks, not a bench run), because
  ff_cold's low R and C put the zero close under the crossover. The filter's R therefore went from
  12.00k to 12.96k and its C2 plate from 1.657 to 0.600 pF, so C1 is about 25 times the total on
  vc. That gave 59.2, 57.3 and 57.0 deg, bandwidth 1.72 to 2.32 MHz, and relock 1.95, 2.13 and
  1.55 us (model bench, commit 6865f42, first drawn ring), and step_error_pct 3.89 in the loop
  bench at tt.
- **vc load differs with ngspice's compatibility mode.** The vc load deck gives 0.422 pF at tt
  under the sign-off start-up file (``ngbehavior=hsa``) and 0.611 pF without it, the figure that
  the fourth review quoted. Taking blocks out one at a time puts the whole difference in the pump
  (0.17 against 0.36 pF). Not traced further. Every bench, the transistor loop included, runs
  under hsa, so the model follows the same devices as the loop that it is compared with.
- **No operating point for the vc load deck at ss_hot.** The first deck of every block on vc
  failed gmin and source stepping at ss_hot, and ngspice's transient operating point had not ended
  after 9.5 minutes of CPU when it was stopped (model bench, ``signoff sim`` at ss_hot). Fix:
  ``.option rshunt=1e12`` puts 1 TOhm on every node of that deck, which adds nothing that can be
  seen at 2 MHz, and it then converges in 4 to 6 s of CPU at all three corners with the same load
  and poles within 0.1%.
- **No operating point for the vc load deck at ss_passive_low.** With the loop factor of 3.5 the
  model bench stopped at the ss_passive_low crossing when the vc load deck ran past its 3 minutes.
  Gmin and source stepping failed and ngspice fell back on a transient operating point
  (``signoff sim`` of the model bench on the crossings configuration, commit c3a968b). The same
  deck with cp_scale 49, the factor of 3.1's choice, converged in 4.5 s of CPU, and with 56 it
  did not. Cause: the 1 TOhm shunt was not enough for that set of pump legs. Fix: the shunt is
  10 GOhm. The deck then converges at once with cp_scale 56, and at tt, ss_hot and ff_cold it
  moves the load on vc by 0.014% at most and the starver pole by 0.05% (the deck alone, by hand,
  on the model bench runs of the factor of 3.5). The model bench at ss_passive_low then gives
  6.19 ps, 2.05 to 2.14 MHz, 57.0 deg and relock in 1.25 us, against 6.63 ps, 1.82 to 1.95 MHz and
  57.1 deg with 3.1, and at ff_cold 11.49 ps as before (commit 15541ba and, for 3.1, 7fef235).
- **Pole fit read off the sweep grid.** The first sweep put no point at 2 MHz, because ngspice
  stretches a decade sweep's step to land on its stop frequency. Fix: the sweep spans whole decades
  from 2 MHz / 10^2.3.
- **C2 a twenty-eighth of C1.** The specification asks for C2 about a sixteenth of C1, and the
  loop sees C2 as the plate together with the load of the pump, DAC and ring on vc. With the
  0.600 pF plate, C1 was 28.17, 28.26 and 27.15 times that total at tt, ss_hot and ff_cold (model
  bench, ``signoff sim`` on d74fb90, extracted ring), and no row held the ratio. Cause: when the
  model came to carry the load on vc, the plate was cut to regain phase margin and C1 was left as
  it was. Fix: the model bench prints ``c1_over_vc_total``, held at 12 to 20 by the project's row
  ``filter_ratio``, and the C2 plate is 24 um square (1.17 pF at tt).

  We chose the plate with the loop-gain algebra on the blocks fitted in those three runs. With R
  and C1 as drawn the least margin over the corners is 53.5 deg at a ratio of 18 and 51.9 deg at
  16, set by ss_hot, whose high R and C bring the filter's pole down towards the crossover. Moving
  R by 10% or C1 by 20% gained at most 1.1 deg at a ratio of 18 (R 10% lower with C1 20% larger),
  for a fifth more C1 area and a unity gain down to 1.64 MHz, so only the plate changed. The first
  plate tried, at about 17.5, gave the figures below (model bench, ``signoff sim`` on 56fe1b8,
  extracted ring, the 0.600 pF plate on d74fb90 for comparison). Relock did not move. The jitter
  estimate rose by 0.3 to 0.5 ps, most of it ring noise that the loop suppresses less with the
  lower margin, and at ff_cold it stays under the 12 ps stretch row by 0.02 ps.

  .. list-table::
     :header-rows: 1

     * - Corner
       - C1 over the total on vc
       - Least margin (deg)
       - Unity gain (MHz)
       - Jitter (ps)
     * - tt
       - 28.17, 17.59
       - 58.9, 54.2
       - 2.04 to 2.20, 1.97 to 2.13
       - 9.24, 9.73
     * - ss_hot
       - 28.26, 17.64
       - 58.9, 53.3
       - 1.88 to 2.10, 1.81 to 2.01
       - 5.85, 6.20
     * - ff_cold
       - 27.15, 17.18
       - 57.1, 53.7
       - 1.93 to 2.09, 1.88 to 2.04
       - 11.45, 11.98

  The loop bench at ss_hot on 56fe1b8 gave a lock error of 27.5 ps, a spur of -74.0 dBc and a
  model agreement of 3.6%, and the preset bench 7.54% at tt and 6.31% at ff_cold. The model bench
  at the five crossings (``signoff sim`` of the crossings configuration on 56fe1b8) meets every
  gating row there and the ratio reads 16.5 to 18.0. The least margin is 52.9 deg (ff_hot_low
  and ff_hot_high) and the greatest jitter estimate 11.34 ps (ff_hot_high).

Control logic
-------------

- **Runaway vc after the first hop in the logic bench.** The behavioural analog side locked at cold
  start and then drove vc to thousands of volts after a hop. Cause: the pump charge multiplied a
  signed direction by the unsigned cp_scale, so SystemVerilog took the product as unsigned and a
  down pulse charged vc up. Fix: both factors are cast to real before the product, and vc is held
  within the supply as the pump's compliance would hold it.
- **M write lost after reset.** The probe behind ``preset_choice`` wrote M on the first edge after
  rst_n rose and the controller started at M = 5. Cause: the reset synchroniser holds the logic in
  reset for two more reference edges, and writes in that time are dropped. Fix: the probe writes
  four cycles after release. Software must leave the same two cycles.
- **1 GHz test ring counted 319.** The table for the band-search limits put code 7 at 500 MHz
  times the seventh power of the code ratio, which rounds just under 1 GHz, and the floor gave 319
  where 320 was meant. Fix: the end codes of such tables are set to their exact frequencies.

Buffer
------

- **Select flops with no reset.** Both retiming flops were kit dfrtn with RESET_B tied high, so the
  select at power-up was whatever the flops and the TSPC flop came up in. The reset pin of dfrtn
  would not have helped, because it clears Q, and Q = 0 on the ref side drops ref while on the
  ring side it lets the ring through. With the buffer's rst_n held high, the power-up case let
  two ring edges reach clk_out as the ring started (tt, by hand on the bench's power-up deck,
  schematic). Fix:
  both flops are dfbbn with SET_B on rst_n, and an n device clears ring_enable during reset, since
  the TSPC flop only moves on ck edges and the ring idles while the controller holds bias_en low.
- **Set flop on ck slowed every ring deck.** With a dfbbn as the ring side's retiming flop, clocked
  by ck at 1 GHz, the model bench at tt took 251 s of CPU against 233 s before the reset (its ring
  fit 112 s against 100 s, both `signoff sim` runs side by side). Scaled up from the fresh-clone CI
  on commit 724a2a4, whose model and loop benches stopped early at ss_hot, the whole run came to
  about 178 CPU-minutes, against the 180 that it must stay within. Fix: that flop is a
  dfrtn between two inverters, cleared by rst_n, which holds the ring off as the set dfbbn did. The
  ref side's flop, clocked at 50 MHz, stays a dfbbn.
- **Time step too small on the held reset's source.** With the ring side's flop changed to a dfrtn,
  the buf bench's switch run at ss_hot stopped at 1.27 us with a time step too small on the branch
  of the constant source that held rst_n high through its inverter (`signoff sim`, schematic). Fix:
  where rst_n only stays high, its driver's input is tied low with no source. The run then gave the
  figures of before at tt, ss_hot and ff_cold.
- **Load deck's operating point lost at ss_hot.** After the reset went in, the model bench's AC
  deck of every block on vc (pump, DAC, ring with its bias, dividers and buffer, filter left out)
  found no operating point at ss_hot: gmin and source stepping failed and the transient operating
  point ran past the bench's 3 minutes, so the model and loop benches gave no value there (fresh-clone
  CI on commit 724a2a4). The buffer was held with rst_n high, its ring side enabled. Fix: the deck
  holds the buffer in reset, since the buffer hangs on ck and not on vc. The load then read 366.6 fF
  and 48.3 MHz at ss_hot, as before the reset (model bench, `signoff sim` at ss_hot), and with
  rst_n high at tt it had read 331.9 fF, also as before.
- **Time step too small in the power-up run.** The power-up deck at 50 steps a ring period stopped
  with a time step too small 9 ns after ck started (at 149 and at 168.8 ns with the start moved by
  0.3 ns), with KLU and without it. Fix: the power-up run takes 100 steps a ring period, and runs
  through.

Controller
----------

- **Recalibrate case blind to a band moved on the write edge.** A copy whose recalibrate write
  set band on its own edge passed ``recalibrate_on_ref``, because the case ran at ff_cold in band
  0, which is also the band that band search starts from. Fix: the case runs after the ss_hot cold
  start, from band 3, where the copy fails.
- **Pump scale product one bit short for larger loop factors.** The first per-hop division held
  M times the numerator plus the rounding term in 20 bits, which is enough at a loop factor of 3.5
  (930224 at most) but overflows from about 4, and the noise bench renders the table at twice that.
  Fix: the product is 22 bits wide, any 18-bit numerator fits, and the division takes 14 steps
  inside the preset.
- **Plusarg into an array element.** Icarus refuses ``$value$plusargs`` with an array element as
  its target, so the testbench stopped before the first case. Fix: each tap fraction is read into
  a plain real first.

Flow
----

- **Setup missed with the cold ss library.** The first routed controller met both flow corners
  (flow bench, commit d91659f), but timed by hand with ss at 1.60 V and -40 C it misses setup by
  0.34 ns on the count bus into cal_fail and by 0.33 ns on the counter's carry in the fb domain.
  Cause: at 1.60 V the kit's ss cells are slower cold than hot, and the flow repairs only the
  100 C library. Fix: the flow repairs at the -40 C library, and the bench times both ss libraries
  and reports the worse.
- **Pump scale operands over a reference cycle at the slow corner.** On the repaired controller the
  flow bench gave -3.45 ns of setup slack with ss at 1.60 V and -40 C (-0.25 ns at 100 C): the
  count step around the code, the product with M and the numerator and a division step made one
  combinational path from code to the remainder, 22.9 ns long (flow bench, `signoff sim` at tt on
  the merge of the controller repairs, routed controller). Fix: the divisor and then the dividend
  are registered in the first two preset cycles, and the dividend shifts out MSB first.
- **CI over its CPU budget.** The fresh-clone CI on commit c3b7cd3 took 11,320 s of CPU (189
  CPU-minutes) against the 180 that it must stay within, and 35.3 minutes of wall time. Cause: the
  flow bench (688 s), the buffer's power-up case (about 70 s), and model and loop benches 80 to
  230 s a corner slower than on 6ba881a. No fix yet. Two fresh-clone runs of the same sources
  took 10,206 and 11,517 s (2937c6e and 551f6e2) with the same figures, the loop bench's step run
  847 to 961 s a corner in the first and 1117 to 1337 s in the second, so the CPU time of an
  unchanged deck moves by up to a third with the machine's load. The flow's three pin-access
  passes and the loop bench's transistor step run stay the next cuts.
