# flashlock

flashlock is a 500 MHz to 1.0 GHz integer-N charge-pump PLL for the core clock of a many-core
accelerator, on SKY130 at 1.8 V. It multiplies a 50 MHz reference by N = 2M (M = 5 to 10) with a
three-stage current-starved ring. Every frequency hop is preset in one reference cycle: the target
count is compared at once with seven thresholds taken from a calibrated table, a priority encoder
picks one of eight codes, and a resistor-string DAC presets the loop filter to it before the charge
pump takes over.

```
             +-----+ up/dn +----+  vc   +------------------+  ck  +-----+
 ref 50 MHz->| PFD |------>| CP |--+--->| ring, 3 stages,  |--+-->| buf |--> clk_out (200 fF)
             +-----+       +----+  |    | 2-bit band       |  |   +-----+
                ^ fb               |    +------------------+  |     ^ bypass, ref, rst_n
                |               +-----+                       v
                |               | LPF |<-- dac (3-bit string, +-----+   +-----------+
                |               +-----+    TG to vc and v1)   | /2  |-->| /M (5-10) |--+--> fb
                +-----------------------------------------------------------------------+
      bias (beta multiplier, vdd-over-R references) feeds CP, ring and the pump's amplifier
```

## Results

Figures from the fresh-clone `.ci/run` on commit 551f6e2, with an empty HOME, which ended SIGNOFF
OPEN on `signoff/flashlock.toml` (37 of 40 items, every miss listed, all three faults caught) and
SIGNOFF OPEN on `signoff/ring.toml` (DRC, LVS, extraction and the layout fault pass; 3 of 4 row
items met, the miss listed). The run on 2937c6e, whose files differ only in documents and the
wording of pending rows, gave every figure. The run on 551f6e2 took 37.1 minutes of wall time and
11,517 s of CPU (192 CPU-minutes), over the 180 CPU-minutes that the CI must stay within (see CI
time below). The ring is simulated from its drawn layout (Magic's extraction, capacitance only) in
every bench of both configurations; every other block is a schematic with estimated wire loads,
since no other block is drawn. "Extracted" below marks a figure whose deck holds the extracted ring.
The model figures come from the behavioural loop fitted to those block benches at the same corner,
and the flow's from the controller as the stock flow routed it. Every binding row is met at every
corner that it names. The rows that stay open (`signoff/pending`) are the ring's span and code-step
rows.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| range_low (MHz) | at most 500 | 376.5 | 398.8 | 442.0 | vco, extracted ring, band by band search |
| range_high (MHz) | at least 1000 | 1076.5 | 1048.4 | 1403.3 | vco, extracted ring |
| band_overlap (%) | at least 5 | 169.4 | 137.9 | 199.8 | vco, extracted ring |
| band_span_min (own row) | at least 2.6 | 2.859 | 2.537, missed | 3.175 | vco, extracted ring |
| band_span_max (own row) | at most 2.9 | 3.223, missed | 2.674 | 3.870, missed | vco, extracted ring |
| code_step_max (own row) | at most 1.16 | 1.164, missed | 1.225, missed | 1.186, missed | vco, extracted ring |
| ring_power (own row, mW) | at most 2.7, tt | 2.648 | 2.771 | 2.842 | vco, extracted ring, at 1 GHz |
| preset_error (%) | at most 10 | 7.537 | 3.490 | 6.313 | preset, extracted ring |
| preset error margin, midpoint error (%) | | 2.463, 7.558 | 6.510, 8.501 | 3.687, 8.402 | preset, extracted ring |
| dac_order (own row) | 0 | 0 | 0 | 0 | dac_levels, schematic |
| static_phase (ps), 16 samples | at most 150 | 108.9 | 133.6 | 104.5 | pump at cp_scale 17, 15, 16, schematic with mismatch, both PFD inputs from 100 Ohm sources with 100 ps edges (see Pump bench) |
| pump_gain (own row, Icp R over plan) | 0.8 to 1.25 | 1.019 | 1.029 | 0.995 | pump, nominal, schematic |
| amp_overshoot (own row, %) | at most 10 | 0.00 | 0.00 | 0.25 | pump_step, schematic |
| amp_offset (own row, mV) | at most 3 | 0.94 | 0.48 | 1.86 | pump_step, schematic |
| relock (us) | at most 4 | 1.97 | 1.93 | 1.43 | model, fitted to extracted ring |
| bandwidth_low (MHz) | at least 1.2 | 1.97 | 1.81 | 1.88 | model, unity gain, M = 5 to 10 |
| bandwidth_high (MHz) | at most 3.0 | 2.13 | 2.01 | 2.04 | model |
| phase_margin (deg) | at least 50 | 54.2 | 53.3 | 53.7 | model, with the load on vc and the lag to the starver gates |
| filter_ratio (own row) | 12 to 20 | 17.59 | 17.64 | 17.18 | model bench, C1 over the C2 plate and the load on vc, extracted ring in the load |
| jitter (ps) | at most 15 | 9.73 | 6.20 | 11.98 | model bench, noise-budget estimate, extracted ring |
| lock_typical, lock_corners (ps) | at most 100 | 50.8 | 27.5 | 44.7 | loop, extracted ring |
| lock_count | 0 | 0 | 0 | 0 | loop, extracted ring |
| spur (dBc) | at most -35 | -80.7 | -74.0 | -83.5 | loop, extracted ring |
| power (mW) | at most 9, tt | 4.05 | 4.03 | 4.40 | loop, extracted ring (printed at every corner) |
| model_agreement (%) | at most 20 | 4.4 | 3.6 | 3.8 | loop, extracted ring against the model |
| switch_pulse (own row, ring periods) | at least 0.45 | 0.492 | 0.480 | 0.478 | buf, schematic |
| switch_failures (own row) | 0 | 0 | 0 | 0 | buf, schematic |
| duty_low, duty_high (own rows, %) | 45 to 55 | 49.4 | 51.9 | 48.4 | buf, schematic |
| powerup_ring_edges, powerup_missed_ref_edges (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | buf, schematic, 15 ref edges carried |
| divider (own row) | 0 | 0 | 0 | 0 | divider, schematic |
| logic_bench, logic_cases | 0 failures, at least 8 cases | 0 of 22 | | | logic, RTL |
| logic_reset | 0 | 0 | | | reset, RTL |
| flow_violations | 0 | 0 | | | flow, extracted layout of the routed controller (the flow's own extraction) |
| slack_slow_setup, slack_slow_hold (ns) | at least 0 | 0.062, 0.328 | | | flow, extracted layout of the routed controller, worst of ss 1.60 V at -40 and 100 C |
| slack_fast_setup, slack_fast_hold (ns) | at least 0 | 1.789, 0.123 | | | flow, extracted layout of the routed controller, ff 1.95 V -40 C |

The ring's own configuration, `signoff/ring.toml`, ended SIGNOFF OPEN: DRC (Magic's full rules and
the kit's KLayout deck) and LVS pass, the layout fault is caught, `ring_coverage` is met on the
extracted ring at all twelve points (every corner at -40 and 125 C and at 1.71 and 1.89 V), and
`ring_current` is met at the three corners. Coverage's least margin is 0.41%, at tt's process and
passives at 125 C and 1.89 V, where band 0 runs from 351.0 MHz at code 0 to 1004.1 MHz at code 7,
so it is thin. The chosen band's worst step (`ring_code_step`, at most 1.16) is missed at all
twelve points. The drawn ring covers 6627 um2 (`ring.area_um2`).

| Point | Band | Code 0 (MHz) | Code 7 (MHz) | Span | Worst step | coverage_pct |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.71 V | 0 | 418.7 | 1089.1 | 2.601 | 1.166 | 8.91 |
| tt, -40 C, 1.89 V | 0 | 418.5 | 1219.9 | 2.915 | 1.173 | 16.31 |
| tt, 125 C, 1.71 V | 1 | 360.5 | 1009.0 | 2.799 | 1.196 | 0.90 |
| tt, 125 C, 1.89 V | 0 | 351.0 | 1004.1 | 2.860 | 1.196 | 0.41 |
| ss_hot, -40 C, 1.71 V | 1 | 404.3 | 1026.3 | 2.538 | 1.164 | 2.63 |
| ss_hot, -40 C, 1.89 V | 0 | 401.3 | 1058.1 | 2.637 | 1.162 | 5.81 |
| ss_hot, 125 C, 1.71 V | 3 | 398.8 | 1048.4 | 2.629 | 1.225 | 4.84 |
| ss_hot, 125 C, 1.89 V | 2 | 383.1 | 1101.8 | 2.876 | 1.237 | 10.18 |
| ff_cold, -40 C, 1.71 V | 0 | 442.5 | 1281.6 | 2.897 | 1.178 | 11.51 |
| ff_cold, -40 C, 1.89 V | 0 | 442.0 | 1403.3 | 3.175 | 1.186 | 11.60 |
| ff_cold, 125 C, 1.71 V | 0 | 377.3 | 1063.4 | 2.819 | 1.185 | 6.34 |
| ff_cold, 125 C, 1.89 V | 0 | 397.0 | 1174.9 | 2.960 | 1.205 | 17.49 |

The current check's worst path is Mn1's drain contacts (`mn1_drain_mcon`, 0.94 mA through nine
mcon contacts at ff_cold) in bands 2 and 3 at code 7, and the summing diode's via1 cuts
(`sum_drop_via1`) in bands 0 and 1:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| current_ratio, bands 0, 1, 2, 3 | 0.55, 0.55, 0.57, 0.71 | 0.44, 0.44, 0.46, 0.58 | 0.68, 0.68, 0.71, 0.89 |

The stretch rows are printed and gate nothing. jitter_stretch (12 ps) is met at every corner, by
0.02 ps at ff_cold (11.98 ps), relock_fast (2 us) reads 1.97, 1.93 and 1.43 us, and relock_speedup
(at least 3) reads 1.27, 1.53 and 1.45, missed.

Further figures of the same run:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band chosen by band search | 0 | 3 | 0 |
| Load on vc beside the filter (fF), model bench | 331.9 | 366.6 | 327.0 |
| C2 plate with its wire load as fitted (fF), model bench | 1176.7 | 1322.0 | 1039.4 |
| Pole from vc to the starver gates (MHz), model bench | 61.7 | 48.3 | 65.9 |
| cp_scale for M = 5 to 10, model bench | 18 20 22 26 32 37 | 15 18 21 26 36 58 | 16 16 17 18 20 23 |
| Jitter by source: pump, filter, ring white, ring flicker (ps) | 0.84, 1.66, 7.97, 5.28 | 0.89, 1.31, 5.03, 3.26 | 0.79, 2.10, 9.77, 6.56 |
| Mean phase error, settling run and transistor run (ps) | -44.4, -34.5 | 4.3, -26.8 | -35.1, -44.6 |
| Drift of the locked error over its last ten cycles (ps), loop bench | 0.64 | 1.54 | 0.03 |
| CPU time of the loop bench's fit, settling run, probes and transistor run (s) | 115, 252, 152, 1147 | 314, 228, 162, 1117 | 135, 254, 188, 1337 |
| CPU time of the loop bench and the model bench (s) | 1667, 301 | 1823, 508 | 1915, 309 |

The faults, each a patch applied to a copy, were all caught:

| Fault | Slip | Check that catches it |
|---|---|---|
| hop_keeps_locked | the controller leaves locked set when a hop starts | logic_bench |
| dac_code_bits_crossed | DAC code bits 0 and 1 crossed in the decoder | dac_order |
| pump_mirror_doubled | the pump reference mirror in the bias block drawn twice as wide | pump_gain |
| ring_input_via_missing | the middle stage's input via left out of the ring's layout script | LVS of `signoff/ring.toml` |

### CI time

The whole `.ci/run` must stay within 180 CPU-minutes, because a later machine may have only two
cores and CI is cut at 120 minutes. It does not now. Two fresh-clone runs of the same sources gave
the same figures and took 10,206 s (170 CPU-minutes, 30.3 minutes of wall time, on 2937c6e) and
11,517 s (192 CPU-minutes, 37.1 minutes, on 551f6e2), against 11,320 s on c3b7cd3. The loop bench's
transistor step run, the longest run, took 847, 834 and 961 s at tt, ss_hot and ff_cold in the first
and 1147, 1117 and 1337 s in the second, and the flow bench 696 and 772 s, so the CPU time of an
unchanged deck moves by up to a third with the machine's load, and the budget is missed in a busy
run. This is unmet and open. The next cuts are the flow's three pin-access passes (about 120 s each)
and the transistor step run. The benches were cut earlier without changing what they measure, each
checked against the bench before it at one or more corners with `signoff sim`:

| Cut | CPU before, after (s) | Figures |
|---|---|---|
| preset bench: divm's clock gates on ck2 in place of divm, which only loads ck2 with the pump off | 435, 206 at tt | the same codes and errors, frequencies within 0.002% |
| dac_code_bits_crossed aimed at the DAC levels bench, not the preset bench | about 720, 8 over the faulted run | caught at every corner |
| model bench: the ring's bands fitted up to the one that band search picks | 394, 337 at tt and 380, 298 at ff_cold | the same to every printed digit |
| noise budget: 20 kicks in place of 30 | 110, 90 at ff_cold | jitter 7.1713 and 7.1687 ps |
| ring bench: 17 guessed periods after settling in place of 23 | 858, 730 over the twelve points | frequencies within 0.002% |
| buf bench: two reference cycles on each side of a toggle in place of three | 164, 121 at tt | failures 0, narrowest pulse 0.4805 and 0.4782 at ff_cold |
| pump bench: no DAC in the zero-phase deck, and a stop at the end of the down pulse | 17 to 20, 16 a sample at tt | the same |
| loop bench: KLU with the default solver as a fallback, a start probe that takes the ring's own edges, the pump enabled 1.5 reference cycles into the run | step run 1344, 1004 at tt | lock error the same, model agreement 5.18 and 5.15% at tt |

Since 24cbe91 the fault pump_mirror_doubled is caught by the pump bench's row pump_gain, Icp R over
its design value, in place of phase_margin, so it no longer reruns the model bench at every corner.
The doubled mirror reads 1.917, 1.96 and 1.858 at tt, ss_hot and ff_cold against 1.019, 1.03 and
0.998 without it, where the row allows 0.8 to 1.25. The divider, vco, ring, preset and buf benches
and the pump bench's zero-phase deck now run on KLU, and the vco bench's own sweep stops one guessed
period after its last measured edge, 22 guessed periods after settling in place of 23. The model
bench's ring points keep the plain deck. Every figure that these benches print, their own CPU times
aside, came out the same to its last digit, and the vco runs at the three corners gave every value
of the committed ring tables again. The CPU of each bench, run alone with `signoff sim`:

| Bench | Corner | Before (s) | Commit | After (s) | Commit |
|---|---|---|---|---|---|
| model bench under pump_mirror_doubled, then pump bench | tt, ss_hot, ff_cold | about 1,140 | 24cbe91 (CI) | 16.6, 14.4, 15.7 | e5100e7 |
| fault pump_mirror_doubled in `signoff run --only faults` | tt, ss_hot, ff_cold | | | 39 | 2fce7c4 |
| divider | tt | 324.7 | f2ec978 | 244.9 | 55058d6 |
| vco | tt | 281.7 | f2ec978 | 270.6 | 0c8d7ad |
| preset | tt | 165.0 | f2ec978 | 151.7 | ecd36e9 |
| buf | tt | 98.7 | e5100e7 | 87.9 | 4c44350 |
| pump, its zero-phase deck alone, twice | tt | 13.6, 15.3 | e5100e7 | 12.1, 11.8 | 7d79071 |
| pump, nominal and 16 samples | tt, ss_hot, ff_cold | | | 190.1, 197.3, 208.2 | 7d79071 |
| ring, one point | ss_hot, 125 C, 1.71 V | 75.7 | e5100e7 | 66.1 | ecd36e9 |
| ring, twelve points | every corner, -40 and 125 C, 1.71 and 1.89 V | 649 | 24cbe91 (CI) | 598.1 | ecd36e9 |

On KLU the ring bench gave the band, code 0 and code 7 frequencies, span, worst step and coverage of
the ring table in Results at all twelve points, the preset bench the same errors at ss_hot and
ff_cold, and the pump bench the worst static phase error of the 16 samples at every corner (118.3,
139.1 and 113.3 ps). KLU was also tried on pump_step (45.7 and 43.3 s at tt) and left out there.
With the rest of the run as on 24cbe91, these cuts would bring it to about 10,430 s (174
CPU-minutes). That was an estimate from single runs. The fresh-clone run on 6ba881a, with these cuts
and the loop bench back at 31 locked edges, took 9,221 s. The wall time, 31.0 minutes on 8 cores,
is within the 60 minutes and just over the 30 that CI aims at.

The jitter estimate takes the reference as clean. No noiseless transient is used for it. The plot
below is the estimate by source at ff_cold, the worst corner, from `signoff sim` of the model
bench on 56fe1b8, whose sources the run above repeats (extracted ring, 20 kicks, loop factor 3.5).

![Phase noise by source at ff_cold](doc/phase_noise.png)

## The loop model

`model/` holds the behavioural loop that the release ships (`model/README.rst` shows how to
instantiate it). The ring is a Verilog-A module, compiled with OpenVAF at run time, whose phase is
the integral of the fitted frequency curve with the feedback divider folded in. The PFD and its lock
window are XSPICE flops and gates, and a second small Verilog-A module bounds the time step on each
reference edge so that the flops see it on time. The pump, filter and DAC are behavioural sources, and the RTL
controller runs inside the simulation through d_cosim and Icarus.

The model bench (`bench/model.py`, bench `model`) fits the model at the corner from short block
benches through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| Block bench | Run | Model parameters |
|---|---|---|
| ring (vco bench deck) | bands from the slowest up to the one that band search picks, at five vc points each, then ring points at the lock until it runs within 0.1% of 1 GHz | cubic curve for each band fitted, anchored at the lock point; the bands above take the chosen band's curve, since neither band search nor a hop reaches them |
| pump | operating points of each leg up and down, vc held at the lock | leg currents, up to down ratio, idle current |
| PFD and pump | four reference cycles at zero phase | net charge a cycle, reset pulse width |
| DAC | operating points at each code, 0.1 V either side of the tap, and with the DAC off | tap voltages, output resistance, off leakage |
| filter | admittance at 10 Hz and 200 MHz | R, C1 and the C2 plate |
| vc load | AC run of every block on vc but the filter (pump enabled at the lock scale, DAC off, ring in the chosen band with its bias, dividers and buffer, wire load), vc held at the lock point, 10 kHz to 10 GHz | load on vc at 2 MHz, C = -imag(i) / (2 pi f), added to C2; pole from vc to the ring's starver gate nbias, from its lag at 2 MHz |
| dividers | restart at 1 GHz, M = 10 | ring cycles to the first feedback edge, clock-to-output delay |

The filter is drawn with C2 about a sixteenth of C1 counting everything on vc, as the loop sees
it. The bench prints C1 over the C2 plate and the load on vc together (`c1_over_vc_total`), and the
project's own row `filter_ratio` holds it at 12 to 20.

It then runs the model from reset through the controller's bias wait, band search and calibration
to lock at M = 5, writes M = 10 (`relock_us`), writes M = 5, and writes M = 10 again with the DAC
cut off (`speedup` is the relock time without the preset over the time with it). A hop's relock
time runs from the register write to the reference edge after which the phase error stays under
100 ps. The loop gain for every M uses the code and cp_scale that the RTL controller picks from the
model's table, and includes the half-period sampling delay. Bandwidth is the unity-gain frequency,
and the closed-loop -3 dB bandwidth is printed for the datasheet. Finally the noise budget
(`bench/noise.py`) runs at the fitted M = 10 lock point and gives `jitter_ps`. It is an estimate from
simulated sensitivities and device noise, with the reference taken as clean. No noiseless transient
is used for it. The budget takes the devices of the stage that drives n0 from the ring's netlist by
connectivity: each side's inverter (gate on n2, channel on n0) and the starver that joins it (gate
on pbias or nbias). A flat extracted ring, with its fingers split and its devices numbered, thus
groups as the schematic does, and a netlist where either group is missing or ambiguous fails.
The ring's impulse sensitivity comes from 20 charge kicks of 1.4 fC in one transient at 200 steps
a ring cycle. With 30 kicks the jitter at ff_cold read 7.1713 ps, and with 20 it read 7.1687 ps
for 90 s of CPU against 110 s in the noise budget (`signoff sim` of the model bench, commit
4db6acb's bench, extracted ring).

## The loop bench

The loop bench (bench `loop`) is the same script with `--loop`. It fits the blocks as above. Fitting
the ring's bands only up to the one that band search picks took the loop bench's fit from 138 to
75 s of CPU at tt with the same band, lock point and figures (`signoff sim`, schematic, commit
8b10845), and the model bench's from 220 to 156 s at tt with every figure the same (`signoff sim`,
commit 9fe516b, extracted ring). It then takes the preset code and cp_scale for M = 10 from the RTL controller and the fitted table, so
every transistor and model deck runs the pump at the gain whose margin the model bench reports
(`cp_scale` is printed). The whole loop on transistors took 57 minutes of CPU at tt (the one
`make loop-whole` run described below, schematic), which is over the 30 minutes a corner that the
specification allows, so the bench uses the split that the specification describes:

- **Settling run.** Every block is transistors except the ring and the two dividers, which are
  behavioural sources fitted at the same corner. The ring follows its fitted curve through the
  eight tap voltages. The divider restarts as the divider's block bench measured it, with the ring
  cycles from the fall of rst to the clock edge before the first feedback edge and the delay after
  that edge. The DAC drives vc and v1 for the 32-cycle preset window with the pump off and the PFD
  and divider held. Everything is released 0.5 ns after the reference edge that ends the window,
  as the controller's registers release it, and the run goes on to 3.2 us.
- **Start error.** The divider's restart latency puts the first feedback edge about 2 ns after
  the next reference edge (`initial_error_ps`), and a preset within the specification's 10% moves
  that edge by up to 2.2 ns. The bench fails when the start lies more than 0.5 ns from where the
  fitted restart puts it at the preset's frequency (`start_expected_ps`), when the fitted restart
  puts it more than 1 ns from 2.5 ns (2 ns and the release lag) with the ring at the target
  (`start_nominal_ps`), or when the two differ by more than 2.7 ns.
- **Start point.** The fit's lock point (vc where the ring bench runs within 0.1% of 1 GHz, with
  v1 at the same voltage) is probed on the whole top with the pump off, vc and v1 are moved by the
  table's slope to the target, and a second probe there gives the frequency and the divider's
  phase. The first probe runs 100 ns and takes the frequency from two feedback periods after
  40 ns. The second stops at 52 ns and takes the frequency from 20 of the ring's own cycles after
  30 ns, by which time the ring's bias has settled, and one feedback edge after that. The reference is placed at the phase error that the settling run settled to
  (`settle_mean_error_ps`, the mean over its last ten cycles) rather than at zero, so that the
  transistor run starts near its own offset. The two offsets need not agree, since the settling
  run's ring and dividers are behavioural and its ring clock does not switch. The sign-off run's
  pairs are in Results.
- **Transistor run.** Every block is transistors, from the start point. The pump is enabled 1.5
  reference cycles into the run, once the ring's bias has settled, and 31 reference edges pass in
  lock, then every reference edge comes 1 ns later and 32 more cycles
  run. The last ten cycles before the step give the count and the lock error, and the twenty
  cycles from the first edge after enable the power and the spur. These figures stand only if the
  phase error moves by less than 5 ps over the ten cycles (`lock_drift_ps`, from a straight line
  fitted through them), and the bench fails otherwise.
- **Model.** The fitted model starts from the same vc, v1 and phase error at the first compared
  edge and gets the same step. `step_error_pct` is the largest difference of the two phase errors
  over the 32 edges after the step, each less its own mean over the ten edges before it, as a
  percentage of the step.

The settling run and the start probes run side by side (`--workers 3` in the sign-off
configuration), and the transistor run and the model follow them. The probes and the transistor
run use KLU, which took 27 to 28% off the step run against the default solver with the feedback
edges within about 0.1 ps (side-by-side runs at tt and ff_cold, commit 03a842f's bench, extracted
ring). With KLU the deck drops ngspice's transient operating point, so a failed operating point
ends the run at once, and the probe runs again on the default solver. The transistor run then
takes the start probe's solver, because the two solvers can leave the divider in different start
states. An earlier KLU run hung in the start probe's operating point at ff_cold on the ring before
its layout (design failures, loop model), and on the drawn ring KLU found every start probe's
operating point from 1.20 to 1.45 V at ff_cold. The settling run stays on the default solver,
because with KLU its feedback edges moved by up to 9.6 ps at its 200 ps step.
`lock_error_ps` is the worse of the settling run's largest phase error over its last ten reference
cycles and the transistor run's over its last ten before the step. The CPU time of each ngspice
run is printed (`settle_cpu_s`, `probe_cpu_s`, `step_cpu_s`, `model_step_cpu_s`).

With the loop factor of 3.5 the run at ss_hot was not settled after 21 edges (design failures,
loop integration), so it has 31 again. Earlier the transistor run had 30 edges in lock until the
run of 21 edges was measured against it
(`signoff sim` at tt, and at ss_hot and ff_cold the 30-edge run read as if it had stopped at 21,
which gave the 21-edge figures exactly at tt; schematic, commit 8b10845). The step run took 58,003
time points against 67,111. The figures moved as follows (30 edges, then 21):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| locked_error_ps | 38.44, 36.99 | 35.68, 36.29 | 45.27, 45.77 |
| lock_drift_ps | 1.46, 2.01 | 1.90, 0.92 | 0.28, 1.27 |
| count_error | 0, 0 | 0, 0 | 0, 0 |
| power_mw | 7.004, 7.004 | 6.788, 6.789 | 7.717, 7.717 |
| spur_dbc | -78.4, -88.0 | -75.0, -86.7 | -82.3, -73.7 |
| step_error_pct | 5.62, 5.63 | 6.12, not rerun | 4.04, not rerun |

At ss_hot the phase error moves from the settling run's offset (-3 ps) to the transistor run's own
(-35 ps) over the first 12 cycles, and at ff_cold from -27 to -45 ps over 14, so the power and spur
window holds that pull-in, as the 30-edge window held its end. The spur lies near the simulator's floor and moves by
10 dB or more with the window's place.

The sign-off run's figures of this bench are in Results. On the ring before the rework, the bench
as it was before these changes (cp_scale 31, a locked run and a step run from zero phase error)
took 1588 s of CPU and 946 s of wall time at tt (commit 54280ae, `signoff sim`, schematic). Its
settling run started 20.5 ns off, and its spur read -61.0 dBc over a window that still held the
settling from zero phase error. In the sign-off run above the bench took 1667, 1823, 1915 s of CPU at
tt, ss_hot and ff_cold (extracted ring).

![Lock transient at tt](doc/lock_transient.png)

The plot is from the loop bench at tt in the sign-off run above (extracted ring; `make loop` makes
it anew). `doc/tuning.png` shows the ring's tuning curves from the vco bench at tt (`make
ring-tables` on commit 65fcfd1's ring, extracted), whose figures the sign-off run repeated.

`make loop-whole` runs the whole loop on transistors from the preset instead (`bench/loop.py
--whole`, which takes its table on transistors). It is not part of CI. Its one run at tt, on a
netlist whose pump had every leg unit as a separate device, took 3439 s of CPU and settled to 10 ps
(count error 0, 1.87 mW, spur -78 dBc, schematic).

## The preset bench

The preset bench (`bench/preset.py`, bench `preset`) checks the flash preset on transistors with the
pump off. Its circuit is the preset path of the top (bias, DAC, filter, ring and div2) with the
wire loads of `flashlock.spice`. The blocks left out are replaced by their inputs: the output
buffer's gates and the clock stage of its retiming flop on ck, divm's clock gates on ck2 (one
nfet and one pfet of 5.04 um, the sum of its four TSPC stages, with its 6 fF clock wire), and an
estimated 150 fF for the pump on vc. With the pump off, fb reaches nothing, and divm took two
thirds of the CPU of a table run. Its clock gates move the ring frequency by under 0.002%. Every control comes from a
source through 100 Ohm with 100 ps edges. The bench reads the taps, codes and band from the
netlist and the `flashlock` package, so it follows any change of the ring or the string.

- **Table.** Band search runs as the controller runs it: code 7 of each band from the slowest,
  then code 0 of the first band that reaches 320 counts. Each of the chosen band's eight codes
  is then simulated from its own operating point, with the DAC driving the filter, and the ring
  frequency is taken from four periods of ck after 10 ns. Frequencies are turned into counts as
  the 10-bit calibration counter reads them. Note that the ring is still settling at 10 ns, so the
  table reads up to 0.5% fast at ss_hot (design failures, preset DAC).
- **Choice.** The RTL controller (`rtl/flashlock_ctrl.sv` in Icarus) takes the counts and picks
  the preset code for every M from 5 to 10. A table that does not rise ends in cal_fail and the
  fallback code, as on the chip.
- **Hops.** The hops 5 to 10 and 10 to 5 start at the old lock point (vc and v1 where the table
  reads the old frequency), preset the new code through the TGs for 32 reference cycles, release
  with the pump off and take the frequency over the next 40 ns. The preset window runs with the
  simulator's own step control, up to 1 ns a step, with the ring held still by a source on n0,
  so that no 1 GHz edge sets the step. It hands vc and v1 to a release run 25 ns before release,
  at 50 steps a ring cycle.
- **Drift.** The table is taken again at each far corner of the recalibration window that lies
  inside the specification's range, while the ring and the hops stay at the corner. Each code that
  the controller picks from such a table is judged by the corner's frequency for it, and a hop is
  run for every new code at M = 5 or 10.

`error_pct` is the worst of the static errors for every M and table and of the hop errors.

Each table's codes are dealt into as many simulator sessions as the bench has workers
(`--workers`, three by default), and the tables at the window's corners run side by side. In
`signoff sim` runs of c794d9c (schematic) the bench took 397 s of CPU and 161 s of wall time at
tt, 243 s and 113 s at ss_hot, and 274 s and 146 s at ff_cold. In the sign-off run above, with every
core busy and the extracted ring, it took 172, 98, 103 s of CPU in its simulations (`cpu_s`).

The preset window ran at 100 ps a step with the ring running until the held ring was measured
against it (`signoff sim` at every corner, schematic, commit 8b10845). Every figure that the
bench prints came out the same, but for release_step_10_5_c3_mv at tt in its fourth digit (0.07984
and 0.07983 mV); the windows ended within 4 uV of the old vc and v1, and the hop frequencies within
50 Hz. The hops took 51, 49 and 39 s of CPU at tt, ss_hot and ff_cold against 118, 110 and 171 s,
and the bench 304, 216 and 148 s against 366, 283 and 282 s.

### DAC levels

The DAC levels bench (`bench/dac_levels.py`, bench `dac_levels`) takes the DAC's output at every
code from operating points 0.1 V either side of its tap, as the model bench fits it, and counts the
codes whose level is not above the level of the code below (`order_errors`, held at 0 by the
project's own row `dac_order`). The priority encoder takes the calibrated counts as rising with
the code, so a decoder that crosses two code bits breaks the preset while every tap is still in
the string. The bench runs in a few seconds, so the fault dac_code_bits_crossed is aimed at it
rather than at the preset bench, whose three corners took about 720 s of CPU in each faulted run.
It also prints each tap's offset from its design fraction, which was at most 0.42%, 0.47% and 0.36%
of vdd at tt, ss_hot and ff_cold (`signoff sim`, commit 9fe516b, schematic), with no row on it.

### Recalibration window

Recalibration is required after the die temperature has moved by 5 K or the supply by 5 mV since
calibration. With tables taken at the far corners of that window (four at tt, 120 C and 1.715 V
at ss_hot, -35 C and 1.885 V at ff_cold) the preset stays within the specification's 10% at
every corner, in the runs below.

The figures come from the preset bench in the sign-off run above (extracted ring). Errors are
magnitudes against M x 100 MHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_pct, worst of all (%) | 7.54 | 3.49 | 6.31 |
| Margin to the 10% limit (%) | 2.46 | 6.51 | 3.69 |
| Worst midpoint error of the steps that hold a target (%) | 7.56 | 8.50 | 8.40 |
| Band from band search | 0 | 3 | 0 |
| Code for M = 5 to 10, RTL controller | 2 3 4 5 6 7 | 1 2 3 4 5 6 | 1 2 3 4 4 5 |
| Table error, worst M (%) | 7.48 | 3.49 | 6.31 |
| Hop 5 to 10 (%) | code 7: 7.54 | code 6: 3.46 | code 5: 0.35 |
| Hop 10 to 5 (%) | code 2: 1.48 | code 1: 1.62 | code 1: 2.51 |
| vc step at release, largest (mV) | 1.36 | 0.97 | 0.84 |
| Tie case: M, counts, code kept, errors of the two codes (%) | 5, 148 and 172, 1, 7.29 and 7.88 | 5, 146 and 174, 1, 8.21 and 8.85 | 10, 293 and 347, 5, 8.25 and 8.58 |

The tie case scales the bench's own table by the factor nearest 1 at which the two counts around
the widest step that holds a target sum to exactly twice the target count (1.062, 0.932 and
0.921), and takes it through the RTL controller, which keeps the lower code on a tie. On the first
drawn ring the tie at ff_cold (M = 10, counts 288 and 352) kept code 6 at 9.76%, where code 7
would have read 10.09%.

The hop 10 to 5 is run for every code that a table of the window picks.

## Pump bench

The pump bench (`bench/pump.py`, bench `pump`) runs the PFD, pump, filter and bias with the PFD held
in reset through the operating point and the pump at the scale that M = 10 uses. vc is held by a
source, so the DAC, whose off leakage of a few pA is all that it could add, is left out of the
zero-phase deck. The amplifier's step and offset decks keep it, switched off. At vc of 0.25, 0.5 and
0.75 vdd it takes the net charge a reference cycle at zero phase and turns it into time by the
measured pump current. `static_phase_ps` is the worst magnitude, over 16 fixed-seed mismatch samples
at each corner. The figures are for both PFD inputs driven from 100 Ohm sources with 100 ps edges.
In the top level fb comes from divm's output flop, and the lock point moves with the edges at the
two PFD pins. The loop bench drives ref from a kit clkbuf_4 through 50 Ohm and locks at -34.5, -26.8
and -44.6 ps at tt, ss_hot and ff_cold (nominal, extracted ring, the sign-off run above). Drive ref
that way, because with a sharper reference edge at the pin some mismatch samples fail the
specification's 150 ps at ss_hot (decks of the schematic PFD, pump and bias at M = 5, run by hand
outside CI).

The bench also prints Icp R, which stayed between 0.072 and 0.098 of vdd over the 16 samples at the
three corners in the sign-off run above (schematic, at the least scale). With `--step` (bench
`pump_step`) it steps vc by 20 mV at the same points and prints the replica amplifier's overshoot,
and it takes the amplifier's static offset (dummy node less vc, with the PFD held in reset) at 0.20,
0.25, 0.50, 0.75 and 0.80 vdd. `offset_mv` is the worst magnitude, held at 3 mV by the project's own
row `amp_offset`. `icp_r_ratio` is Icp R at the zero-phase deck's scale over its planned value
(cp_scale times 0.75 uA into 12 kOhm at 1.8 V, scaled with vdd), held within 0.8 to 1.25 by the
project's own row `pump_gain`. The cp_scale trim corrects the ring's gain but not the pump's, so
that row holds the part of the loop gain that the trim leaves.

The zero-phase deck runs at the least cp_scale that the controller sets at the corner over M = 5
to 10. The bench reads the corner's ring table (`tests/cases/ring_<corner>.csv`) as the logic
bench does, runs band search on it, and takes each M's scale from the RTL controller on that
band's counts. A corner without a table, such as a crossing, takes the least over the three
tables, and the bench says so in its output. The amplifier's step keeps cp_scale 31, because with
the PFD idle every leg's current flows into the dummy whatever the scale; at 14 its overshoot and
offset moved by at most 0.04 points and 0.01 mV (tt and ff_cold, `signoff sim`, schematic).

## Ring

The ring (`design/ring.sch`) has three current-starved stages of low-threshold devices, so that the
stage delay follows the starved current and its load rather than the inverters' thresholds. One
summing diode takes the vc share (a low-threshold device degenerated by res_high_po) and a fifth
of the fixed share from the bias block (filtered ahead of its mirror), and the band mirror
(weights 16, 20, 25 and 33) scales that sum into the starver diode. The other four fifths of the
fixed share enter nbias through a p mirror of their own, past the band mirror, so that every band
gets the same fixed current and band 0 spans less than the vc share alone would give it. The
starver diodes run at a starver's current (1.12 starvers to a diode), which took the ring from
6.76 to 2.62 mW at 1 GHz at tt (the `ring_power` row holds it at 2.7 mW). A level restorer
drives div2 and the buffer.

The ring is drawn in Magic (`make layout` writes `build/layout/ring.gds`; the layout itself is not
committed). `layout/ring_bias.tcl` draws the bias and band section as cell `ring_bias`: the band
mirror and its switches in one row of 36 um fingers, and below it the fixed-share mirror, its
filter, the fixed-share p mirror (routed on metal 3), the vc device and its degeneration
resistors, and the band decode. `layout/ring.tcl` draws the core beside it in the top cell: three
identical stages side by side (p starvers, p inverters, a wiring channel, n inverters, n
starvers), the starved nodes as short metal 2 links across shared guard rings, the stage outputs
on three metal 3 tracks of equal length, and each stage's MIM capacitor under the channel in its
own column. The vias and rails are sized from the branch currents at code 7 of every band at
ff_cold, against the kit's limits derated to 125 C (below). Mn1 and Mn2, which carry the band
current, have two via1 columns along each drain under a metal 3 plate, every starver, inverter
drain and source and restorer finger has its own via columns, the stage outputs are 0.5 um wide,
and the vdd and vss rails are 2.6 and 3.8 um. The layout script writes `build/layout/ring.paths.csv`,
the cuts or width of every path that carries a branch current, inverter drains included, for the
current check below. Every
device comes from the kit's generators, and the extraction holds 127 transistors and 7 passives
on 6348 um2 with 658 fF of wiring. The
schematic carries no wire loads of its own, since every bench of both configurations simulates the
ring extracted from the layout (capacitance only).

![Ring layout](doc/layout.png)

The ring has a configuration of its own, `signoff/ring.toml` (kind analog), whose DRC (Magic's full
rules and the kit's KLayout deck), LVS and extraction pass. Its rows `ring_coverage` and
`ring_code_step` run on the extracted ring at every corner at -40 and 125 C and at 1.71 and
1.89 V, twelve runs in all, and `ring_current` runs at the three corners. Its bench (`bench/ring.py`, bench `ring`) feeds the ring from the bias cell, with the DAC's tap
voltages through 1 kOhm into 2 pF, and loads it with div2 and the buffer. It runs band search as
the controller does, then every code of the chosen band, and prints `coverage_pct`, the least
margin by which codes 0 and 7 cover 500 MHz to 1.0 GHz, and the chosen band's span and worst
step between adjacent codes (`chosen_span`, `chosen_step_max`). A code at which the ring stops
(found by counting full-swing edges) makes the coverage negative. Each code runs for 17 periods of its guessed
frequency after settling, at 50 steps a cycle, which leaves the 11 full-swing edges that a
frequency needs down to 11/17 of the guess. Against the 23 periods of the vco bench, every code of
the twelve points moved by at most 0.002% and the twelve runs took 730 s of CPU against 858 s
(`signoff sim`, commit 1db00ce's bench, extracted ring). The layout fault `ring_input_via_missing`
(the middle stage's input via left out of the script) is caught by LVS.

The current check (`bench/ring_current.py`, bench `ring_current`, with `flashlock/current_limits.py`)
runs the extracted ring with its bias, div2 and buffer loads at code 7 of every band, the fastest
code, and averages each device's channel current over whole ring periods after 5 ns. Each row of
the path table names the devices whose current passes it, by kit model, gate net and channel
nets, so that it matches the extracted ring as well as the schematic, and a row that matches no
device fails. The limits are read from the kit's technology LEF (DCCURRENTDENSITY, stated at
Tj = 90 C: 0.29 mA a via1 cut, 0.48 mA a via2 cut, 2.8 mA/um of metal 1 and 2) and derated to
125 C by Black's equation at equal lifetime, with a current exponent of 2 and an activation energy
of 0.8 eV, a factor of 0.325. The kit's documentation states no derating, so that factor is an
estimate. `current_ratio` is the worst ratio of a path's current to its limit, held at 1 by the
row `ring_current`. The bench runs at the three corners, since the
limit is taken at 125 C everywhere and the current is highest at fast transistors and high supply,
which ff_cold already is; at ff and 1.89 V the -40 C end read 1.9% more than 125 C (35.02 against
34.38 on the first drawn ring's path table). Device currents come from
`@m.<instance>.msky130_fd_pr__<model>[id]`, which gives a channel current's size only, so the
bench signs it by the terminal voltages. On the first drawn ring, with a table written by hand
from its layout scripts, the worst path carried 35 times its derated limit (one via1 cut in the
bias cell's vdd column at ff_cold), and the tests keep that table as a case that must fail.

`make layout-png` draws `doc/layout.png` through the klayout module of the kit's Python.

## Output buffer

The buffer (`design/buf.sch`) puts ref or the ring's ck on clk_out, as the controller's sel_ref
asks through the bypass pin. The ref side retimes its enable on the falling edge of ref, and the
ring side on the falling edge of ck, first through a kit flop and then through a TSPC flop that
settles within half a ck period. While rst_n, the IP's own reset, is low, the ref side's flop (kit
dfbbn) is set, the ring side's flop (kit dfrtn between two inverters) is cleared, which holds the
ring off, and a pull-down clears the TSPC flop's ring_enable, so ref is selected from power-up even
while the ring is still idle. The ring side's flop runs on ck at 1 GHz, where a dfbbn made every deck
that runs the ring slower. Its bench (`bench/buf_switch.py`, bench `buf`) walks
the toggles of bypass across a ring period and then runs a power-up case: the supply ramps from
0 V in 50 ns with rst_n low, rst_n rises at 100 ns, ck starts from high two reference cycles
later, and bypass falls three cycles after that. From the end of the ramp until bypass falls,
`powerup_ref_edges` counts the clk_out edges that follow a ref edge within 0.5 ns,
`powerup_missed_ref_edges` the ref edges that clk_out does not follow, and `powerup_ring_edges`
every other clk_out edge. The project's own rows `powerup_ring_edges` and `powerup_missed_ref_edges`
hold the last two at 0. They read 15, 0 and 0 at tt, ss_hot and ff_cold (`signoff sim`, commit
d06e1c6, schematic), and 0 and 0 again in the fresh-clone CI on c3b7cd3 with the dfrtn on the ring
side, and the power-up run adds about 22 s of CPU a corner. Asserting rst_n while
the ring is selected forces the select to ref at once, so clk_out can carry a runt pulse then. With rst_n tied
high the same case let two ring edges through as the ring started (the tt deck by hand, schematic).

## Control logic

The controller (`rtl/flashlock_ctrl.sv`) runs on the reference clock. After reset it waits 256
cycles for the bias, searches the bands from the slowest (the first whose code 7 reaches 320 counts
with code 0 at most 160), and calibrates the eight codes of that band: each code settles 16 cycles
(32 after a band change) and the 10-bit saturating counter in the feedback domain (`rtl/cal_counter.sv`)
counts the divided clock at M = 5 over 160 cycles. Each count must exceed the one before, or
calibration fails at once. At every hop the target 32 M is compared with the seven midpoints at
once (`rtl/flash_encoder.sv`), and the DAC presets the filter for 32 cycles before the loop is
released on a reference edge. During the first 17 of those cycles the pump scale round(3.5 M G_nom / G)
is found by a restoring division (two cycles to register the divisor and the dividend, since they
do not fit one reference cycle at the slow corner together, then 14 steps), with G from the
calibrated counts on each side of the chosen code and the numerators 3.5 G_nom times 256 from `rtl/pump_scale_table.sv` (generated by
`flashlock/scale.py`). Lock is 16 consecutive in-window cycles counted from release, and loss of
lock is 4 out-of-window cycles while locked.

Until the first lock, and from a recalibrate write until the next lock, sel_ref puts the reference
on clk_out. During a hop clk_out carries the ring, so the core clock runs at the preset frequency
(within the specification's 10%, 7.5% at worst in the sign-off run's preset bench, extracted ring)
and through the loop's acquisition until relock. The recalibrate write edge selects ref and clears
locked, and band, code, preset, pump enable and the divider change one cycle later, after the output
has handed over. A recalibrate write therefore never sets lost_lock.

A stopped ring must drop lock even though the PFD's window sampler then holds its last result. A
toggle flop in the feedback domain is synchronised into the reference domain, and while locked a
reference cycle without a feedback edge counts as out of window. In lock the feedback edge lies
within about 0.1 ns of ref's rising edge, so the toggle is sampled on ref's falling edge. After the
last feedback edge, locked falls and lost_lock sets on the sixth rising edge of ref (two cycles of
synchroniser, then four out of window). The controller runs on the reference, so locked means
nothing while the reference is stopped.

| Register | Address | Bits |
|---|---|---|
| CTRL | 0 | m in 3:0, bypass in 4, band_override in 5, recalibrate in 6 (write only, reads 0) |
| BAND | 1 | override band in 1:0 |
| STATUS | 2 | locked in 0, lost_lock in 1 (write 1 to clear), cal_done in 2, cal_fail in 3, bad_m in 4, ready in 5, write_dropped in 6 (write 1 to clear) |
| SETTING | 3 | band in 1:0 and the last preset code in 4:2, read only |

An M outside 5 to 10 is refused and sets bad_m. A CTRL write starts a hop only when it changes m, and
an M write during the preset restarts the hop with the new M. The reset synchroniser holds the logic
for two reference edges after rst_n rises, so the third rising edge is the first that takes a write.
ready reads 1 from then on. A write before ready is dropped and sets write_dropped, which stays set
until a write of 1 or rst_n clears it. When calibration fails the controller keeps the first band whose
code 7 reached 320 counts (the fastest if none did), sets cp_scale to round(3.5 M) and releases from
code 3.

The logic bench (`bench/logic.py`, bench `logic`) closes the controller's loops in Icarus around a
SystemVerilog model of the analog side (`tests/rtl/pll_model.sv`) that carries the ring tables
measured by the vco bench at each corner (`tests/cases/ring_*.csv`, written by `make ring-tables`).
Each table records the SHA-256 of the sources that its frequencies depend on, and a test refuses a
table whose sources have changed since. At every release in every case the bench compares cp_scale with
round(k M G_nom / G) from the controller's own calibrated table, with k, G_nom and the tap fractions
taken from `flashlock/scale.py`. The reset test (`bench/reset.py`, bench `reset`) asserts reset at
time zero, during calibration and during a preset, writes on the first edge after rst_n rises, and
counts every output bit, register bit, the feedback edge flag and the pending recalibrate that is
unknown after a reset edge.

## Flow

The controller is placed and routed by the kit's stock OpenROAD flow on sky130hd. `flow/run.sh`
runs it from `flow/config.mk` and `flow/flashlock_ctrl.sdc` in a work folder outside the sources
(`build/flow/work` for `make flow`, the run folder under `signoff`), starting from synthesis every
time. Yosys reads every file in `rtl/` through its slang frontend, the core is filled to 30%, and
routing takes seed 1 on one thread. KLayout then checks the GDS against the kit's DRC deck. Timing
repair uses two Liberty corners, and the bench times the routed design at three libraries:

| Corner | Repaired at | Also timed at | Why |
|---|---|---|---|
| slow | ss, 1.60 V, -40 C | ss, 1.60 V, 100 C | at 1.60 V, below the 1.71 V supply floor, the kit's ss cells are slower cold than hot; the kit has no 125 C library |
| fast | ff, 1.95 V, -40 C | | the kit's fastest library, which binds hold |

A corner's slack is the worst over its libraries. The kit also has ss at 1.28 to 1.76 V and ff at
1.56 to 1.95 V, at -40 or 100 C, and tt at 25 and 100 C. Hold is repaired to a margin of 0.1 ns.

The SDC times clk (the reference) at 20 ns and fb at 6.25 ns. During calibration the divider runs at
M = 5, so fb is the ring over 10 (about 145 MHz at the ring's 1.45 GHz), and the dividers' 1.6 GHz
ceiling over 10 bounds it. Every cell and net is derated by 5%, early and late. The two clocks are
asynchronous, and every path between them is bounded by one fb period (`set_max_delay
-ignore_clock_latency`) with no hold check:

- the count enable enters the fb domain through two flops, and the count clear is released only
  while the enable is low
- the count bus is read in the reference domain eight cycles after the window closed
- the feedback toggle is sampled on the falling reference edge through two flops

rst_n and inwin are asynchronous too. Each is bounded at 2 ns to its first synchroniser stage and
has no hold check. The register ports and the outputs carry 4 ns of external delay against clk
(0.5 ns for hold), inputs are driven by a buf_2 (clocks by a buf_4), and outputs drive 10 fF.

The flow bench (`bench/flow.py`, bench `flow`) runs the script, times the routed design with OpenSTA
on the flow's own extraction, one library loaded at a time, and prints the figures below. A step
that fails or a report that is missing or cannot be read stops the bench. These figures come from
`signoff sim signoff/flashlock.toml flow --corner tt` on the repaired controller (the sources of
commit 872404c, routed controller), and the fresh-clone CI on c3b7cd3, 2937c6e and 551f6e2 gave the
same figures:

| Figure | Value |
|---|---|
| violations (routing, DRC, antenna) | 0, 0, 0 |
| slow setup slack, ss -40 C and 100 C | 0.062, 0.855 ns |
| slow hold slack, ss -40 C and 100 C | 0.328, 0.465 ns |
| fast setup, hold slack | 1.789, 0.123 ns |
| logic cells, area | 1835, 17,737 um2 (2267 and 22,345 um2 before the repairs) |
| CPU, wall time | 827 s, 13.7 minutes alone; 696 and 772 s of CPU in the CI runs on 2937c6e and 551f6e2 |

The worst setup path is the calibration counter's own carry in the fb domain at ss, -40 C, timed at
the 160 MHz bound where the ring's calibration sweep reaches about 145 MHz. Most of the CPU goes to
pin access, once before global routing and once before detailed routing (about 130 s each), and to
the detailed-routing passes.

## Commands

The main job sets up the Python environment, netlists the leaf cells and runs the transistor loop
at the typical corner, writing `doc/lock_transient.png`:

    make loop

The tests build everything from source (xschem netlists, RTL) and run the Python and RTL tests:

    make test

CI (`.ci/run`) runs `make test` and then `signoff run` on each configuration in `signoff/`
(`flashlock.toml` and `ring.toml`).

Runs outside CI, whose results are recorded in `doc/`:

| Target | Run |
|---|---|
| `make vco` | vco bench at tt, with `doc/tuning.png` |
| `make noise` | vco bench and noise budget at ss_hot, with `doc/phase_noise.png` |
| `make model` | model bench at ff_cold, with the phase-noise plot from its noise budget |
| `make loop-whole` | the whole loop on transistors from the preset, about an hour of CPU |
| `make crossings` | the shortest bench of each block and the model bench at the five crossings, one record a run in `build/crossings/` |
| `make crossings-doc` | the tables of `doc/crossings.rst` from those records, refused unless every run is of one commit on a clean tree |
| `make ring-tables` | vco bench at tt, ss_hot and ff_cold, and the logic bench's ring tables from it |
| `make layout` | the ring's layout from its Magic scripts, `build/layout/ring.gds` (also part of `make all`) |
| `make layout-png` | `doc/layout.png` from that layout |
| `make flow` | the controller through the stock OpenROAD flow and its figures, in `build/flow/` |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges the
benches against the specification's limits in `signoff/flashlock.limits.toml` and `signoff/ring.limits.toml`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which also lists every part of the specification not built yet.

The tools are those of the machine: ngspice 45, xschem 3.4, Magic 8.3, Icarus Verilog 13, OpenVAF, KLayout's
Python module (`$PYTHON_EXE`, for the layout plot only) and the sky130A kit
under `$PDK_ROOT`. Python packages (numpy, matplotlib, pytest) are installed into `build/venv` by
`make`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | xschem leaf cells, one block a file, and `flashlock.spice`, the analog top above them |
| `layout/` | Magic scripts that draw the ring |
| `rtl/` | SystemVerilog: the controller, its calibration counter, flash encoder and pump scale table |
| `model/` | the behavioural loop model: Verilog-A ring and edge modules, ngspice subcircuit, controller wrapper for d_cosim |
| `bench/` | ngspice benches as Python scripts, behavioural stand-ins, plots |
| `flashlock/` | measurements, the encoder runner, tap positions, ngspice runner |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `crossings/` | the configuration that adds the crossings to the sign-off benches, outside CI |
| `tests/` | Python and RTL tests; `tests/cases/` holds inputs written here |
| `doc/` | design review, design failures, plots |
