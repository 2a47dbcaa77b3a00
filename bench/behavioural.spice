* flashlock behavioural stand-ins for the loop bench's settling run

* Each subcircuit has the ports of its leaf cell, so the loop bench can swap blocks one at a
* time. They are bench models only and never part of the IP.

* RING AND DIVIDERS
* The settling run's oscillator and dividers. The ring gives the rate of its fitted tuning
* curve, in GHz, on the global node fl_rate, and the divider counts ring cycles by integrating
* it while rst is low. Nothing in the settling run takes the ring clock, so ck stays low and
* the output buffer idles. Parameters: ring_v0..7 and ring_f0..7 (V, GHz) from the table run
* at the corner, and div_m. The bench sets the count held while rst is high with .ic, so that
* the first feedback edge comes the divider's fitted restart latency after rst falls.
.global fl_rate

.subckt ring vdd vss vc band0 band1 iring ck
brate fl_rate vss v = pwl(v(vc), ring_v0, ring_f0, ring_v1, ring_f1, ring_v2, ring_f2, ring_v3, ring_f3,
+ ring_v4, ring_f4, ring_v5, ring_f5, ring_v6, ring_f6, ring_v7, ring_f7)
rck ck vss 10k
rload iring vss 100k
.ends ring

.subckt div2 vdd vss ck q
rq q vss 10k
.ends div2

* The edge at count 0 is masked, so the first feedback edge comes at count 2 div_m.
.subckt divm vdd vss clk m0 m1 m2 m3 rst fb
bcount vss count i = v(fl_rate) * (1 - min(max(v(rst) / v(vdd), 0), 1))
ccount count vss 1n
rcount count vss 1e15
bfb fb vss v = v(vdd) / 2 * (1 + tanh(60 * sin(pi * v(count) / div_m)))
+ * 0.5 * (1 + tanh(10 * (v(count) - div_m)))
.ends divm
