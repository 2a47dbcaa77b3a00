* flashlock behavioural stand-ins for the first closed loop

* Each subcircuit has the ports of its leaf cell, so the loop bench can swap blocks one at a
* time. They are bench models only and never part of the IP.

.model fl_adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model fl_dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)

* RING AND DIVIDERS
* The settling run's oscillator and dividers. The ring gives the rate of its fitted tuning
* curve, in GHz, on the global node fl_rate, and the divider counts ring cycles by integrating
* it while rst is low. Nothing in the settling run takes the ring clock, so ck stays low and
* the output buffer idles. Parameters: ring_v0..7 and ring_f0..7 (V, GHz) from the table run
* at the corner, div_m, and div_start, the count held while rst is high.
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

* PHASE DETECTOR
.subckt pfd vdd vss ref fb en up upb dn dnb inwin
abr1 [ref fb en vdd] [dref dfb den one] fl_adc
aup one dref dzero dreset dup dupb dff
adn one dfb dzero dreset ddn ddnb dff
.model dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
azero one dzero inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
aboth [dup ddn] dboth and
.model and d_and(rise_delay=250p fall_delay=250p)
aoff den doff inv
areset [dboth doff] dreset or
.model or d_or(rise_delay=1p fall_delay=1p)
abr2 [dup dupb ddn ddnb] [up upb dn dnb] fl_dac
rwin inwin vss 1meg
.ends pfd

* PUMP
.subckt cp vdd vss up upb dn dnb en scale0 scale1 scale2 scale3 scale4 scale5 iref iamp vc
.param unit=0.75u
bpump vss vc i = unit*(v(scale0)+2*v(scale1)+4*v(scale2)+8*v(scale3)+16*v(scale4)+32*v(scale5))/1.8
+ * v(en)/1.8 * (v(up)-v(dn))/1.8
rref iref vss 100k
ramp iamp vss 100k
.ends cp

* PRESET DAC
.subckt dac vdd vss en code0 code1 code2 preset vc v1
.param tap0=0.45 tap1=0.53 tap2=0.622 tap3=0.729 tap4=0.852 tap5=0.995 tap6=1.16 tap7=1.35
btap tap vss v = (v(code2)>0.9 ? (v(code1)>0.9 ? (v(code0)>0.9 ? tap7 : tap6) : (v(code0)>0.9 ? tap5 : tap4))
+ : (v(code1)>0.9 ? (v(code0)>0.9 ? tap3 : tap2) : (v(code0)>0.9 ? tap1 : tap0)))
sw1 tap vc preset vss sw
sw2 tap v1 preset vss sw
.model sw sw(vt=0.9 vh=0.05 ron=1k roff=1e12)
.ends dac

* BIAS
.subckt bias vdd vss en icp iring iamp
bicp vdd icp i = 3u*v(en)/1.8
biring vdd iring i = 1u*v(en)/1.8
biamp vdd iamp i = 5u*v(en)/1.8
.ends bias

* LOOP FILTER
.subckt lpf vc v1 vss
r1 vc v1 12k
c1 v1 vss 26.5p
c2 vc vss 1.66p
.ends lpf

* OUTPUT
.subckt buf vdd vss ck ref bypass clk_out
bout clk_out vss v = v(bypass)>0.9 ? v(ref) : v(ck)
.ends buf
