Crossings
=========

The signed-off corners pair slow transistors with heat, low supply and high passives (ss_hot), and
fast transistors with cold, high supply and low passives (ff_cold). The specification's ranges
also allow the five crossings below, and we run the shortest bench of each block once at each of
them. These runs are outside CI. ``make crossings`` runs the vco, buf, divider, pump, pump_step,
dac and model benches at every crossing from ``crossings/flashlock.toml``, which includes the
sign-off configuration and adds the five corners and the DAC bench. It lies outside ``signoff/``
so that the sign-off run does not pick it up.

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

Every figure below is from the schematics with estimated wire loads, one ``signoff sim`` run a
bench and crossing (``build/crossings/CROSSING/BENCH``). The buf, divider, pump, pump_step and dac
runs used the schematics of commit 949b31b, which carries the replica amplifier of commit a506d75,
at all five crossings. The pump bench ran two mismatch samples, the least that ``signoff sim``
takes, and every other bench ran without mismatch. The CPU time of a run is the user time of its
whole ``signoff sim`` command, ngspice included. The ring's figures are older, from the commits
named in its section, and cover the first four crossings only. The vco bench has not been run at
ff_hot_high yet, and the model bench at no crossing.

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

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ff_hot_high
     - ss_passive_low
     - ff_passive_high
   * - Tap error, worst code (%)
     - 0.14
     - 0.53
     - 0.50
     - 0.44
     - 0.18
   * - Output resistance, worst code (Ohm)
     - 1773
     - 1071
     - 958
     - 1381
     - 993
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
     - 160
     - 133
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
     - 8.5
     - 9.2
     - 10.3
     - 10.3
     - 11.6

The DAC bench has no rows, and every run exited 0.

Oscillator
----------

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - range_low (at most 500 MHz)
     - 493.6
     - 378.9
     - 407.6
     - 370.6
   * - range_high (at least 1000 MHz)
     - 1140.5
     - 1402.4
     - 1096.8
     - 1202.9
   * - band_overlap (at least 5%)
     - 95.6
     - 93.2
     - 86.7
     - 147.0
   * - Band chosen by band search
     - 3
     - 0
     - 0
     - 1
   * - band_span_min (own row, at least 2.6)
     - 2.31, missed
     - 2.18, missed
     - 2.11, missed
     - 2.96
   * - band_span_max (own row, at most 2.9)
     - 2.33
     - 3.70, missed
     - 2.69
     - 3.32, missed

The rows above are from the ring before its span and noise rework (schematics of commit
95e5e6c). The reworked ring (span law and lower bias noise, with the bias chain at twice its
current, commit dcf4cb7) was run again at the crossings with the vco bench alone
(``make build/crossings/CROSSING/vco.txt``, schematic):

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - ss_cold
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - range_low (at most 500 MHz)
     - 340.0
     - not measured
     - 439.9
     - 343.2
   * - range_high (at least 1000 MHz)
     - 866.6, missed
     - not measured
     - 1079.4
     - 1042.1
   * - band_overlap (at least 5%)
     - 103.6
     - not measured
     - 107.3
     - 152.4
   * - Band chosen by band search
     - none
     - not measured
     - 0
     - 1
   * - band_span_min (own row, at least 2.6)
     - 2.28, missed
     - not measured
     - 2.31, missed
     - 2.89
   * - band_span_max (own row, at most 2.9)
     - 2.55
     - not measured
     - 2.45
     - 3.17, missed
   * - CPU time (s)
     - 212
     - 9
     - 153
     - 192

The same crossings on the ring of commit a465839, before its bias chain was doubled, gave figures
within 0.7% of these, with the same misses.

Model
-----

The model bench's runs at the crossings, on the reworked ring, follow.

Findings
--------

- The first ring missed its own span rows at every crossing, as it did at the signed-off
  corners, with spans from 2.11 (ss_passive_low, band 3) to 3.70 (ff_hot_low, band 0).
- The reworked ring meets its span rows at the three signed-off corners but fails at the
  crossings. At ss_cold no band reaches 1 GHz (866.6 MHz at code 7 of band 3), so range_high is
  missed there. Its standard-threshold vc device, brought in to hold the span over the signed-off
  corners, turns on late when the die is cold and the transistors slow. At ff_hot_low band 0 stops
  at code 0, and the vco bench ends there because the ring gives no edge to measure. The spans run from 2.28 to 3.17. The ring is not mended yet, and the case stands in
  the pending list (``crossings_ring``).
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
