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
                ^ fb               |    +------------------+  |     ^ bypass, ref
                |               +-----+                       v
                |               | LPF |<-- dac (3-bit string, +-----+   +-----------+
                |               +-----+    TG to vc and v1)   | /2  |-->| /M (5-10) |--+--> fb
                +-----------------------------------------------------------------------+
      bias (beta multiplier, vdd-over-R references) feeds CP, ring and the pump's amplifier
```

## Results

Figures from the last sign-off run (`.ci/run`, which runs `signoff run signoff/flashlock.toml`, on
commit 4e20424 in a fresh clone with an empty HOME; 31 minutes on 8 cores), all from schematics
with estimated wire loads; no block is drawn yet. The vco, buf and divider benches are transistor
benches of their blocks. The loop figures come from the loop bench's two runs described below.

| Row | Limit | tt | ss_hot | ff_cold | Bench, run |
|---|---|---|---|---|---|
| range_low (MHz) | at most 500 | 350.3 | 397.3 | 383.4 | vco, band by band search |
| range_high (MHz) | at least 1000 | 1021.6 | 1072.5 | 1243.3 | vco, band by band search |
| band_overlap (%) | at least 5 | 112.2 | 100.4 | 133.2 | vco |
| band_span_min (own row) | at least 2.6 | 2.47 | 2.31 | 2.74 | vco, unmet |
| band_span_max (own row) | at most 2.9 | 2.92 | 2.89 | 3.24 | vco, unmet |
| lock_typical, lock_corners (ps) | at most 100 | 63.1 | 74.5 | 54.2 | loop, worse of settling and transistor runs |
| lock_count | 0 | 0 | 0 | 0 | loop, transistor run |
| spur (dBc) | at most -35 | -52.8 | -51.2 | -54.7 | loop, transistor run |
| power (mW) | at most 9, tt | 1.93 | | | loop, transistor run |
| switch_pulse (own row, ring periods) | at least 0.45 | 0.492 | 0.480 | 0.481 | buf, 41 toggles at 20 phases |
| switch_failures (own row) | 0 | 0 | 0 | 0 | buf |
| duty_low, duty_high (own rows, %) | 45 to 55 | 49.4 | 51.9 | 48.4 | buf, 1 GHz into 200 fF |
| divider (own row) | 0 | 0 | 0 | 0 | divider, 1.0 to 1.6 GHz, M = 5 and 10 |

Further figures of the same run, not rows:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band chosen by the loop bench's band search | 0 | 1 | 0 |
| Preset code for M = 10, from the RTL encoder | 7 | 7 | 6 |
| Frequency error of that code against 1 GHz (%) | 1.79 | 6.60 | 4.19 |
| Phase error at release, settling run (ps) | 2017 | 1927 | 1931 |
| Phase error, last ten cycles of the settling run (ps) | 8.9 | 24.5 | 17.9 |
| Phase error, last ten cycles of the transistor run (ps) | 63.1 | 74.5 | 54.2 |
| Sign of the first correction in the transistor run (+1 right) | +1 | +1 | +1 |
| CPU time of the transistor run (s), which moves with the machine's load | 505 | 472 | 555 |

Every other row of the specification is not built yet and stands in `signoff/pending` with its
reason: the pump and model benches, the noise budget, the control logic and its flow, the
layout and the faults. The last run ended SIGNOFF OPEN.

### Loop model and stepped loop

The model and loop benches were run later, one bench and corner at a time with `signoff sim` (the
model bench's figures are model figures fitted to schematic block benches, and the loop bench's are
schematic transistor runs, with the model for the agreement). These runs are not a sign-off run.

| Row | Limit | tt | ss_hot | ff_cold | Bench, run |
|---|---|---|---|---|---|
| relock (us) | at most 4 | 1.59 | 2.17 | 1.41 | model, hop M = 5 to 10 from the register write |
| bandwidth_low (MHz) | at least 1.2 | 1.49 | 1.54 | 1.55 | model, unity gain, M = 5 to 10 |
| bandwidth_high (MHz) | at most 3.0 | 1.69 | 1.72 | 1.74 | model, unity gain, M = 5 to 10 |
| phase_margin (deg) | at least 50 | 56.0 | 56.2 | 53.1 | model, M = 5 to 10 |
| jitter (ps) | at most 15 | 45.0 | 51.4 | 50.7 | model, noise-budget estimate, unmet |
| relock_fast, stretch (us) | at most 2 | 1.59 | 2.17 | 1.41 | model |
| relock_speedup, stretch | at least 3 | 1.65 | 1.66 | 1.78 | model, unmet |
| lock_typical, lock_corners (ps) | at most 100 | 23.7 | 36.5 | 29.4 | loop, worse of settling and stepped runs |
| lock_count | 0 | 0 | 0 | 0 | loop, stepped run |
| spur (dBc) | at most -35 | -65.6 | -73.0 | -64.9 | loop, stepped run |
| power (mW) | at most 9, tt | 1.93 | | | loop, stepped run |
| model_agreement (%) | at most 20 | 6.0 | 6.5 | 3.5 | loop, stepped run against the model |

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Closed-loop -3 dB bandwidth, least and greatest over M (MHz) | 2.48, 2.87 | 2.64, 3.01 | 2.56, 2.92 |
| Relock without the preset (us) | 2.63 | 3.61 | 2.51 |
| Mean phase error before the step, transistors and model (ps) | -23.7, -11.7 | -35.8, 15.3 | -28.0, -14.4 |
| CPU time of the model bench (s) | 314 | 319 | 339 |
| CPU time of the loop bench, and of its stepped run (s) | 2040, 1407 | 1946, 1309 | 2580, 1669 |

The jitter estimate takes the reference as clean, and the ring's bias chain dominates it
(`doc/failures.rst`). The plot below is the estimate by source at ss_hot, the worst corner, from the
model bench run above.

![Phase noise by source at ss_hot](doc/phase_noise.png)

## The loop model

`model/` holds the behavioural loop that the release ships (`model/README.rst` shows how to
instantiate it). The ring is a Verilog-A module, compiled with OpenVAF at run time, whose phase is
the integral of the fitted frequency curve with the feedback divider folded in. The PFD and its lock
window are XSPICE flops and gates, the pump, filter and DAC are behavioural sources, and the RTL
controller runs inside the simulation through d_cosim and Icarus.

The model bench (`bench/model.py`, bench `model`) fits the model at the corner from short block
benches through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`:

| Block bench | Run | Model parameters |
|---|---|---|
| ring (vco bench deck) | four bands at five vc points, then ring points at the lock until it runs within 0.1% of 1 GHz | cubic curve for each band, anchored at the lock point |
| pump | operating points of each leg up and down, vc held at the lock | leg currents, up to down ratio, idle current |
| PFD and pump | four reference cycles at zero phase | net charge a cycle, reset pulse width |
| DAC | operating points at each code, 0.1 V either side of the tap, and with the DAC off | tap voltages, output resistance, off leakage |
| filter | admittance at 10 Hz and 200 MHz | R, C1, C2 with wire loads |
| dividers | restart at 1 GHz, M = 10 | ring cycles to the first feedback edge, clock-to-output delay |

It then runs the model from reset through the controller's bias wait, band search and calibration
to lock at M = 5, writes M = 10 (`relock_us`), writes M = 5, and writes M = 10 again with the DAC
cut off (`speedup` is the relock time without the preset over the time with it). A hop's relock
time runs from the register write to the reference edge after which the phase error stays under
100 ps. The loop gain for every M uses the code and cp_scale that the RTL controller picks from the
model's table, and includes the half-period sampling delay. Bandwidth is the unity-gain frequency,
and the closed-loop -3 dB bandwidth is printed for the datasheet. Finally the noise budget
(`bench/noise.py`) runs at the fitted M = 10 lock point and gives `jitter_ps`. It is an estimate from
simulated sensitivities and device noise, with the reference taken as clean. No noiseless transient
is used for it.

## The loop bench

The loop bench (bench `loop`) is the same script with `--loop`. It fits the blocks as above and
takes the preset code for M = 10 from the RTL encoder and the fitted table. The whole loop on
transistors took 57 minutes of CPU at tt (the one `make loop-whole` run described below,
schematic), which is over the 30 minutes a corner that the specification allows, so the bench uses
the split that the specification describes:

- **Settling run.** Every block is transistors except the ring and the two dividers, which are
  behavioural sources fitted at the same corner (the ring's fitted curve through the eight tap
  voltages, and the divider's restart latency). The DAC drives vc and v1 for the 32-cycle preset
  window with the pump off and the PFD and divider held, then everything is released on a
  reference edge with a 2 ns phase error, and the run goes on to 3.2 us.
- **Stepped run.** Every block is transistors. It starts in lock from the settling run's vc and v1,
  after two short runs with the pump off that correct vc for the fit and find the divider's phase.
  The reference is placed at zero phase error, the pump is enabled, and 22 reference cycles run in
  lock. Every reference edge then comes 1 ns later, and 36 more cycles run. The cycles ahead of the
  step give the count and the lock error (last ten), and the power and the spur (last twenty).
- **Model.** The fitted model starts from the same vc, v1 and phase error at the first compared
  edge and gets the same step. `step_error_pct` is the largest difference of the two phase errors
  over the 32 edges after the step, each less its own mean over the ten edges before it, as a
  percentage of the step.

`lock_error_ps` is the worse of the settling run's and the stepped run's largest phase error over
their last ten reference cycles before any step. The stepped run's CPU time is printed as
`locked_cpu_s`.

![Lock transient at tt](doc/lock_transient.png)

The plot is from `make loop` (the loop bench at tt, schematic). `doc/tuning.png` shows the ring's
tuning curves from the vco bench at tt (schematic).

`make loop-whole` runs the whole loop on transistors from the preset instead (`bench/loop.py
--whole`, which takes its table on transistors). It is not part of CI. Its one run at tt, on a
netlist whose pump had every leg unit as a separate device, took 3439 s of CPU and settled to 10 ps
(count error 0, 1.87 mW, spur -78 dBc, schematic).

## The preset bench

The preset bench (`bench/preset.py`, bench `preset`) checks the flash preset on transistors with the
pump off. Its circuit is the preset path of the top (bias, DAC, filter, ring, div2 and divm) with the
wire loads of `flashlock.spice`. The blocks left out are replaced by their inputs: the output
buffer's gates and the clock stage of its retiming flop on ck, the clock stage of the phase
detector's flop on fb, and an estimated 150 fF for the pump on vc. Every control comes from a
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
  simulator's own step control and without divm, which is held in reset through it and does not
  reach vc. It hands vc and v1 to a release run of every block 25 ns before release, at 50 steps
  a ring cycle.
- **Drift.** The table is taken again at each far corner of the recalibration window that lies
  inside the specification's range, while the ring and the hops stay at the corner. Each code that
  the controller picks from such a table is judged by the corner's frequency for it, and a hop is
  run for every new code at M = 5 or 10.

`error_pct` is the worst of the static errors for every M and table and of the hop errors.

### Recalibration window

Recalibration is required after the die temperature has moved by 5 K or the supply by 5 mV since
calibration. With tables taken at the far corners of that window (four at tt, 120 C and 1.715 V
at ss_hot, -35 C and 1.885 V at ff_cold) the preset stays within the specification's 10% at
every corner, in the runs below.

The figures come from `signoff sim signoff/flashlock.toml preset --corner CORNER` at each corner on
this bench (schematic). Errors are magnitudes against M x 100 MHz.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| error_pct, worst of all (%) | 8.89 | 6.90 | 7.04 |
| Worst case | table at 22 C, 1.795 V, M = 8 | table, M = 10 | table, M = 8 |
| Band from band search | 0 | 1 | 0 |
| Code for M = 5 to 10, RTL controller | 2 4 5 5 6 7 | 2 3 4 5 6 7 | 2 3 4 4 5 6 |
| Table error, worst M (%) | 6.74 | 6.90 | 7.04 |
| Error with a table from the window's corners, worst M (%) | 8.89 | 6.90 | 7.04 |
| Hop 5 to 10 (%) | code 7: 1.93 | code 7: 6.76 | code 6: 4.33 |
| Hop 10 to 5 (%) | code 2: 5.76 | code 2: 6.19 | code 2: 5.95 |
| vc step at release, largest (mV) | 1.21 | 1.11 | 1.10 |
| CPU time of the bench (s) | 500 | 330 | 428 |

At tt the table taken at 22 C and 1.795 V reads codes 5 and 6 three counts low, so M = 8 takes code 6
and lands 8.9% off, against 6.7% with the corner's own table. The tables at the other three corners
of the window leave every choice as it was. At ss_hot and ff_cold the window's corner inside the
range leaves every choice as it was, and a hop with a new code was never needed.

## Commands

The main job sets up the Python environment, netlists the leaf cells and runs the transistor loop
at the typical corner, writing `doc/lock_transient.png`:

    make loop

The tests build everything from source (xschem netlists, RTL) and run the Python and RTL tests:

    make test

CI (`.ci/run`) runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, which judges the
benches against the specification's limits in `signoff/flashlock.limits.toml`. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which also lists every part of the specification not built yet.

The tools are those of the machine: ngspice 45, xschem 3.4, Icarus Verilog 13 and the sky130A kit
under `$PDK_ROOT`. Python packages (numpy, matplotlib, pytest) are installed into `build/venv` by
`make`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `design/` | xschem leaf cells, one block a file, and `flashlock.spice`, the analog top above them |
| `rtl/` | SystemVerilog: the flash comparator and priority encoder |
| `model/` | the behavioural loop model: Verilog-A ring, ngspice subcircuit, controller wrapper for d_cosim |
| `bench/` | ngspice benches as Python scripts, behavioural stand-ins, plots |
| `flashlock/` | measurements, the encoder runner, tap positions, ngspice runner |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | Python and RTL tests; `tests/cases/` holds inputs written here |
| `doc/` | design review, design failures, plots |
