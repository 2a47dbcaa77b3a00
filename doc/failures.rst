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

Measurements
------------

- **Count off by one.** count_error gave 41 for an expected 40 when output edges fell exactly on
  reference edges. Cause: float rounding at the half-open window ends decided whether an edge
  counted, and a locked M = 10 output sits within rounding of a reference edge. Fix: the window
  ends move midway between output edges.
