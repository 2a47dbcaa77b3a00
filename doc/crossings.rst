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
the least that ``signoff sim`` takes, and every other bench ran without mismatch.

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
     - 13.4 (vc = 0.75 vdd)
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

OTHER_RESULTS

Findings
--------

FINDINGS
