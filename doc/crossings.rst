Crossings
=========

The signed-off corners pair slow transistors with heat, low supply and high passives (ss_hot), and
fast transistors with cold, high supply and low passives (ff_cold). The specification's ranges
also allow the five crossings below, and we run the shortest bench of each block and the model
bench once at each of them. These runs are outside CI. ``make crossings`` runs the vco, buf,
divider, pump, pump_step, dac and model benches at every crossing from
``crossings/flashlock.toml``, which includes the sign-off configuration and adds the five corners
and the DAC bench. It lies outside ``signoff/`` so that the sign-off run does not pick it up.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - -40
     - high
   * - ff_hot_low
     - ff
     - 1.71
     - 125
     - low
   * - ff_hot_high
     - ff
     - 1.89
     - 125
     - low
   * - ss_passive_low
     - ss
     - 1.71
     - 125
     - low
   * - ff_passive_high
     - ff
     - 1.89
     - -40
     - high

Every figure below but the oscillator's is from the schematics with estimated wire loads, one
``signoff sim`` run a bench and crossing (``build/crossings/CROSSING/BENCH``). The oscillator's
come from the ring extracted from its layout. The buf, divider, pump and pump_step runs
used the schematics of commit 949b31b, which carries the replica amplifier of commit a506d75, so
the pump and pump_step runs include the DAC string from before its re-cut. The dac and model
runs used the schematics of commit babc5e8: the ring reworked in commit a1aca0d, with the DAC taps
and string re-cut from it. The vco runs used commit 706eec2, described under Oscillator. The pump bench ran two mismatch samples, the least that ``signoff sim``
takes, and every other bench ran without mismatch. The CPU time of a run is the user time of its
whole ``signoff sim`` command, ngspice included. A run exits 1 when a locked row or one of the
project's own rows is missed, and the run is kept. A missed stretch row does not change the exit
status.

Pump
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - static_phase_ps, worse of two samples (row: at most 150)
     - 105.3
     - 67.3
     - 69.7
     - 69.7
     - 85.9
   * - Icp at vc = vdd/2 (uA), two samples
     - 22.16, 20.29
     - 24.86, 23.30
     - 27.39, 25.72
     - 26.34, 24.55
     - 23.30, 21.49
   * - R (kOhm), two samples
     - 13.19, 13.22
     - 10.95, 10.98
     - 10.95, 10.98
     - 10.78, 10.81
     - 13.39, 13.43
   * - Icp R over vdd, two samples
     - 0.171, 0.157
     - 0.159, 0.150
     - 0.159, 0.149
     - 0.166, 0.155
     - 0.165, 0.153
   * - Largest amplifier offset with mismatch, dummy less vc (mV)
     - 3.03 (vc = 0.75 vdd)
     - 2.48 (0.25 vdd)
     - 2.25 (0.75 vdd)
     - 4.38 (0.75 vdd)
     - 3.01 (0.75 vdd)
   * - Largest up and down mismatch (%)
     - 5.3
     - 4.4
     - 3.3
     - 3.7
     - 7.2
   * - CPU time, both samples (s)
     - 69
     - 46
     - 51
     - 54
     - 62

The pump row is met at every crossing, and every run exited 0. Icp R over vdd stays between 0.149
and 0.171 at the crossings, against 0.133 to 0.163 over 16 samples at each signed-off corner in
the pump bench runs made while designing, before commit a506d75 (schematic). The pump current
still follows R. The offsets in this table include each sample's mismatch and
are not what row amp_offset judges. That row is taken without mismatch by the pump_step bench
below.

Pump step
---------

The pump_step bench takes the replica amplifier's static offset (dummy less vc) from operating
points at five vc points and its overshoot on a 20 mV step of vc at three.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - Static offset at vc = 0.20 vdd (mV)
     - 0.14
     - 0.94
     - 0.56
     - 3.10
     - 0.15
   * - Static offset at vc = 0.25 vdd (mV)
     - 0.22
     - 0.25
     - -0.12
     - 0.84
     - 0.03
   * - Static offset at vc = 0.50 vdd (mV)
     - 0.23
     - -0.13
     - -0.71
     - 1.39
     - -1.52
   * - Static offset at vc = 0.75 vdd (mV)
     - 0.28
     - -0.40
     - -1.69
     - 1.99
     - -2.15
   * - Static offset at vc = 0.80 vdd (mV)
     - 0.32
     - -0.55
     - -2.61
     - 2.57
     - -4.94
   * - offset_mv, worst magnitude (own row amp_offset, at most 3)
     - 0.32
     - 0.94
     - 2.61
     - 3.10, missed
     - 4.94, missed
   * - overshoot_pct of the amplifier step (row: at most 10)
     - 0
     - 0.23
     - 0.24
     - 0.36
     - 0
   * - Exit status
     - 0
     - 0
     - 0
     - 1
     - 1
   * - CPU time (s)
     - 46
     - 46
     - 46
     - 50
     - 66

Row amp_offset is missed at ss_passive_low (3.10 mV at 0.20 vdd) and at ff_passive_high (4.94 mV
at 0.80 vdd), and both runs exited 1. The two misses stand in the pending list
(``crossings_amp_offset``). ff_hot_high meets the row at 2.61 mV (0.80 vdd).

Output buffer
-------------

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - switch_pulse (own row, at least 0.45 ring periods)
     - 0.462
     - 0.494
     - 0.494
     - 0.480
     - 0.481
   * - switch_failures (own row, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - duty_low, duty_high (own rows, 45 to 55%)
     - 46.4
     - 50.5
     - 50.5
     - 51.9
     - 48.4
   * - Power at 1 GHz (mW)
     - 0.85
     - 0.89
     - 1.10
     - 0.87
     - 1.06
   * - CPU time (s)
     - 155
     - 149
     - 149
     - 154
     - 166

Every row is met, and every run exited 0.

Dividers
--------

The divider bench runs div2 and divM at M = 5 and 10 with the ring at 1.0, 1.3 and 1.6 GHz.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - divider, wrong periods and restart errors (own row, 0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Clock edges before the first output after restart, M = 5 and 10
     - 6, 11
     - 6, 11
     - 6, 11
     - 6, 11
     - 6, 11
   * - div2 and divM power at 1 GHz, M = 10 (mW)
     - 0.068, 0.105
     - 0.073, 0.117
     - 0.091, 0.148
     - 0.072, 0.111
     - 0.084, 0.133
   * - CPU time (s)
     - 371
     - 324
     - 351
     - 327
     - 385

No case failed, and every run exited 0.

DAC
---

The DAC runs used the taps and string re-cut in commit babc5e8.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - Tap error, worst code (% of vdd)
     - 0.14
     - 0.53
     - 0.50
     - 0.45
     - 0.18
   * - Output resistance, worst code (Ohm)
     - 1909
     - 1076
     - 953
     - 1346
     - 1005
   * - Off leakage into vc, worst of five levels (pA)
     - 0.009
     - 1248
     - 744
     - 910
     - 0.010
   * - Settling to 0.1% after preset, worst code (ns)
     - 170
     - 139
     - 129
     - 161
     - 132
   * - Release step on vc (mV)
     - 0.69
     - 0.71
     - 1.33
     - 0.54
     - 1.67
   * - Power when on, worst code (mW)
     - 1.22
     - 1.48
     - 1.82
     - 1.49
     - 1.50
   * - CPU time (s)
     - 16.4
     - 10.3
     - 9.8
     - 15.7
     - 14.8

The DAC bench has no rows, and every run exited 0. The output resistance at ss_cold rose from
1773 Ohm before the re-cut (commit 949b31b) to 1909 Ohm, and the other figures moved little.

Oscillator
----------

The vco runs below simulate the ring extracted from its drawn layout (capacitance only) with the
schematics of the other blocks, at commit 706eec2: the ring with the bias of commit a1aca0d, a
smaller fixed share (iring at 0.85 of the reference) and shorter degeneration resistors, which
widen every band, and the DAC taps re-cut from the extracted ring's band 1 at tt. The vco bench
prints the worst frequency ratio of adjacent codes in the band that band search picks, held at
1.16 by the project's own row ``code_step_max``.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - range_low, code 0 of the chosen band (at most 500 MHz)
     - 444.7
     - 343.7
     - 363.0
     - 491.1
     - 286.6
   * - range_high, code 7 of the chosen band (at least 1000 MHz)
     - 1101.0
     - 1032.3
     - 1137.1
     - 1086.8
     - 1011.9
   * - Band chosen by band search
     - 2
     - 1
     - 1
     - 2
     - 1
   * - band_overlap (at least 5%)
     - 102.7
     - 117.2
     - 128.5
     - 80.7
     - 171.2
   * - band_span_min, band 3 (own row, at least 2.6)
     - 2.33, missed
     - 2.43, missed
     - 2.60, missed (2.596)
     - 1.95, missed
     - 3.30
   * - band_span_max, band 0 (own row, at most 2.9)
     - 2.75
     - 3.18, missed
     - 3.26, missed
     - 2.76
     - 3.55, missed
   * - code_step_max, worst code step of the chosen band (own row, at most 1.16)
     - 1.160 (1.1597)
     - 1.194, missed
     - 1.211, missed
     - 1.140
     - 1.219, missed
   * - Ring power at 1 GHz in the chosen band (mW)
     - 5.59
     - 7.12
     - 8.59
     - 6.74
     - 7.56
   * - Exit status
     - 1
     - 1
     - 1
     - 1
     - 1
   * - CPU time (s)
     - 240
     - 231
     - 230
     - 223
     - 281

Every vco run exited 1, on the project's own span and step rows. The locked rows range_low,
range_high and band_overlap are met at all five crossings, so a band covers 500 MHz to 1.0 GHz at
each of them. At ss_passive_low this is new: on the schematic ring of commit babc5e8 no band
covered the range there. Two misses remain.

- The spans run from 1.95 (band 3, ss_passive_low) to 3.55 (band 0, ff_passive_high) against the
  project's own rows of 2.6 to 2.9. Band 3 has the least span and band 0 the greatest at every
  crossing, because the ring's frequency rises more slowly than its current at high current.
- The worst code step of the chosen band reaches 1.219 at ff_passive_high against 1.16, and the
  row is also missed at ff_hot_low (1.194) and ff_hot_high (1.211). The wider bands that give
  coverage at ss_hot and ss_passive_low give larger steps at the fast crossings.

The ring's bias takes a further 0.04 to 0.08 mW. The other benches below were not rerun on the
extracted ring.

Model
-----

The model bench fits the behavioural loop to short schematic benches of every block at the
crossing, runs the hops between M = 5 and 10 in that model, and takes the loop gain at each M with
the code and cp_scale that the controller picks. Its jitter figure is a noise-budget estimate at
the M = 10 lock point, not the jitter of a simulation. It is built from simulated sensitivities
and device noise, each shaped by the loop: the pump's and filter's noise current into vc from
``.noise``, and the ring's impulse sensitivity from charge kicks with its device noise from
``.noise``. The reference is taken as clean. The figures below are from the model runs on the
schematics of commit babc5e8.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - Band chosen by band search on the fitted curves
     - 1
     - 1
     - 0
     - 1
     - 1
   * - relock, hop M = 5 to 10 (at most 4 us, stretch relock_fast at most 2 us)
     - 1.41
     - 1.49
     - 1.49
     - 1.93
     - 1.71
   * - bandwidth_low, least over M (at least 1.2 MHz)
     - 1.63
     - 1.64
     - 1.66
     - 1.55
     - 1.59
   * - bandwidth_high, greatest over M (at most 3 MHz)
     - 1.86
     - 1.84
     - 1.72
     - 2.02
     - 1.67
   * - phase_margin, least over M (at least 50 deg)
     - 55.7
     - 54.4
     - 54.5
     - 54.0
     - 56.6
   * - jitter, noise-budget estimate (at most 15 ps, stretch jitter_stretch at most 12 ps)
     - 7.60
     - 8.38
     - 8.84
     - 6.48
     - 8.96
   * - relock_speedup, relock without the preset over relock with it (stretch, at least 3)
     - 2.25, missed
     - 1.30, missed
     - 1.58, missed
     - 1.26, missed
     - 1.89, missed
   * - Exit status
     - 0
     - 0
     - 0
     - 0
     - 0
   * - CPU time (s)
     - 290
     - 290
     - 317
     - 304
     - 317

Every gating row is met at every crossing, and so are the stretch rows relock_fast and
jitter_stretch. The stretch row relock_speedup is missed at all five, and every run exited 0. The
speedup is lowest where the hop without the preset is already short: 1.93 us at ff_hot_low and
2.43 us at ss_passive_low, against 3.17 and 3.23 us at ss_cold and ff_passive_high. The hop back
from M = 10 to 5 has no row. It takes 1.45 to 1.71 us except at ss_passive_low, where it takes
2.65 us.

At ss_passive_low, where code 0 of band 1 misses 500 MHz on the vco bench, the fitted curve puts
500 MHz at vc = 0.426 V, under the DAC's code-0 output of 0.438 V in the same fit. After the
preset the pump pulls vc down to it, and the hop rows are met. No transistor run checks that lock
point.

The jitter estimate runs from 6.48 ps (ss_passive_low) to 8.96 ps (ff_passive_high), against 8.15,
6.78 and 8.57 ps at tt, ss_hot and ff_cold on the same ring (failures record, noise budget). The
ring's white noise is the largest part everywhere, 5.56 to 7.41 ps, then its flicker noise, 2.68
to 4.89 ps. The filter gives 1.72 to 2.23 ps and the pump 0.80 to 0.96 ps.

Findings
--------

- The ring before its rework (commit dcf4cb7) reached no more than 866.6 MHz at ss_cold and
  stopped on band 0 at ff_hot_low. The reworked ring (schematics of commit babc5e8) runs at every
  code of every band at all five crossings and meets range_high and band_overlap everywhere.
- At ss_passive_low code 0 of the chosen band 1 runs at 503.1 MHz, so range_low is missed and
  that band does not cover 500 MHz there. Band 0 stops at 997.8 MHz, so no band covers the whole
  range at that crossing. Row ``ring_coverage`` of the ring's own configuration runs at the
  twelve points of the signed-off corners, which pair ss transistors with high passives only, so
  it does not see this case. It stands in the pending list (``crossings_ring``).
- The spans run from 1.78 to 3.43 against the project's own rows of 2.6 to 2.9, and the chosen
  band's worst code step reaches 1.199 against 1.16 (ff_passive_high). Band 0 spans more than band
  3 at every crossing, as at the signed-off corners, where the same three rows are missed and
  listed as pending.
- The model bench meets relock, both bandwidth rows, phase_margin and jitter at every crossing,
  with the least phase margin at 54.0 deg (ss_passive_low) and the greatest jitter estimate at
  8.96 ps (ff_passive_high). The stretch row relock_speedup is missed everywhere, from 1.26 to
  2.25.
- The pump meets static_phase at every crossing, from 67.3 ps (ff_hot_low) to 105.3 ps (ss_cold),
  and amp_overshoot, at most 0.36%.
- The replica amplifier misses its own row amp_offset at the two passive crossings: 3.10 mV at
  ss_passive_low (0.20 vdd) and 4.94 mV at ff_passive_high (0.80 vdd), against 3 mV. The first
  stage cannot serve both ends of vc over the spread of its output current, and both misses stand
  in the pending list (``crossings_amp_offset``). At ff_hot_low, where the amplifier before
  commit a506d75 ran short of input range, the offset now stays within 0.94 mV.
- The DAC leaks 0.7 to 1.2 nA into vc when it is off at the hot crossings, as at ss_hot. The pump
  bench includes this leakage.
- The output buffer and the dividers work at every crossing.
