Crossings
=========

The signed-off corners pair slow transistors with heat, low supply and high passives (ss_hot), and
fast transistors with cold, high supply and low passives (ff_cold). The specification's ranges
also allow the crossings below, and we run the shortest bench of each block once at each of them.
These runs are outside CI. ``make crossings`` runs them from ``crossings/flashlock.toml``, which
includes the sign-off configuration and adds the four corners and the DAC bench. It lies outside
``signoff/`` so that the sign-off run does not pick it up.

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
bench and crossing (``build/crossings/CROSSING/BENCH``). The pump bench ran two mismatch samples,
the least that ``signoff sim`` takes, and every other bench ran without mismatch. The runs used
the schematics of commit 95e5e6c and the pump bench of commit da6ae28.

Pump
----

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_passive_low
     - ff_passive_high
   * - static_phase_ps, worse of two samples (row: at most 150)
     - 106.0
     - 82.1
     - 91.5
     - 88.0
   * - Icp at vc = vdd/2 (uA), two samples
     - 21.95, 20.07
     - 24.49, 22.98
     - 26.05, 24.27
     - 22.91, 21.07
   * - R (kOhm)
     - 13.15
     - 10.92
     - 10.75
     - 13.36
   * - Icp R over vdd
     - 0.169, 0.154
     - 0.156, 0.147
     - 0.164, 0.152
     - 0.162, 0.149
   * - Largest amplifier offset (mV)
     - 4.1
     - 22.4 (vc = 0.25 vdd)
     - 13.4 (vc = 0.75 vdd), 12.3 (0.25 vdd)
     - 4.4
   * - Largest up and down mismatch (%)
     - 3.7
     - 5.8
     - 5.6
     - 8.5
   * - overshoot_pct of the amplifier step (row: at most 10)
     - 0
     - 0.09
     - 0.16
     - 0

Icp R over vdd stays between 0.147 and 0.169 at the crossings, against 0.133 to 0.163 over 16
samples at each signed-off corner, so the pump current still follows R.

Oscillator, output buffer, dividers and DAC
-------------------------------------------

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
   * - switch_pulse (own row, at least 0.45 ring periods)
     - 0.462
     - 0.494
     - 0.480
     - 0.481
   * - switch_failures (own row, 0)
     - 0
     - 0
     - 0
     - 0
   * - duty_low, duty_high (own rows, 45 to 55%)
     - 46.4
     - 50.5
     - 51.9
     - 48.4
   * - divider (own row, 0)
     - 0
     - 0
     - 0
     - 0
   * - DAC tap error, worst code (%)
     - 0.14
     - 0.53
     - 0.44
     - 0.18
   * - DAC output resistance, worst code (Ohm)
     - 1916
     - 1075
     - 1342
     - 1006
   * - DAC off leakage into vc (pA)
     - 0.009
     - 1248
     - 910
     - 0.010
   * - DAC release step on vc (mV)
     - 0.69
     - 0.71
     - 0.54
     - 1.68

The oscillator rows above are from the ring before its span and noise rework. The reworked ring
(span law and lower bias noise, with the bias chain at twice its current, commit dcf4cb7) was run
again at the crossings with the vco bench alone (``make build/crossings/CROSSING/vco.txt``,
schematic):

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
- The pump meets static_phase and amp_overshoot at every crossing. The amplifier's offset reaches
  22 mV at ff_hot_low (vc = 0.25 vdd) and 12 to 13 mV at both ends of vc at ss_passive_low, both
  hot crossings at 1.71 V with low resistors. Which input pair runs short of headroom there was
  not traced. At the signed-off corners the offset stays within 5.6 mV, and at these two
  crossings the static phase error still held to 82 and 91 ps.
- The DAC leaks about 1 nA into vc when it is off at the hot crossings, as at ss_hot. The pump
  bench includes this leakage.
- The output buffer and the dividers work at every crossing.
