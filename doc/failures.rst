Design failures
===============

Each failure met while designing and integrating the blocks, with its cause and fix. Figures are
from schematic runs at the corner named.

Preset DAC
----------

- **Release step on vc.** vc jumped 7 mV when the DAC let go of code 7 (2 mV budgeted). Cause:
  channel charge of the 12 um p-type lvt tap switch. Fix: a half-size dummy switch pair on vc,
  timed like the decoder, so one pair serves every tap (1.1 mV, tt). A dummy at every tap added
  160 fF to vc and was dropped.
- **Off leakage at ss_hot.** 6.4 nA leaked into vc with en = 0. Cause: the standard-threshold
  top switch leaked into the idle string and on through the lvt tap switches. Fix: a high-threshold
  top switch (0.9 nA).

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

Loop integration
----------------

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
