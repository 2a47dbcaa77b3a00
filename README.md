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
      bias (beta multiplier, V/R references) feeds CP, ring and the pump's amplifier
```

## Results

RESULTS_TABLE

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
| `bench/` | ngspice benches as Python scripts, behavioural stand-ins for the first closed loop, plots |
| `flashlock/` | measurements, the encoder runner, tap positions, ngspice runner |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | Python and RTL tests; `tests/cases/` holds inputs written here |
| `doc/` | design review, design failures, plots |
