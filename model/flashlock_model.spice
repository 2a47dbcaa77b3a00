* flashlock behavioural loop model

* Same ports as flashlock_analog but rst_n, which only the output buffer takes. Every parameter
* (fl_*) is fitted from block benches at one corner and comes in by .param (see README.rst). The
* ring and edge models need ring.osdi and edge.osdi, compiled from ring.va and edge.va by OpenVAF
* and loaded with pre_osdi. clk_out carries no clock, because the feedback divider is folded into
* the ring model.

.subckt flashlock_model vdd vss ref bias_en cp_en scale0 scale1 scale2 scale3 scale4 scale5
+ preset code0 code1 code2 band0 band1 m0 m1 m2 m3 div_rst bypass clk_out fb inwin

* PHASE DETECTOR
nref ref fl_edge
ain [ref fb cp_en] [dref dfb den] fl_sense
aone one fl_high
aenb den denb fl_invert
aupff one dref NULL clear upq NULL fl_flop
adnff one dfb NULL clear dnq NULL fl_flop
aboth [upq dnq] both fl_reset_delay
aclear [both denb] clear fl_or
aout [upq dnq] [up dn] fl_pulse

* LOCK WINDOW
* The second edge samples whether the first came less than a window earlier.
asample [upq dnq] second fl_and
alead [upq dnq] early fl_window
awin early second NULL denb win NULL fl_flop
awin_out [win] [inwin] fl_level

* PUMP
bscale scale vss v = u(v(scale0) - fl_vdd / 2) * fl_leg0 + u(v(scale1) - fl_vdd / 2) * fl_leg1
+ + u(v(scale2) - fl_vdd / 2) * fl_leg2 + u(v(scale3) - fl_vdd / 2) * fl_leg3
+ + u(v(scale4) - fl_vdd / 2) * fl_leg4 + u(v(scale5) - fl_vdd / 2) * fl_leg5
* Source and sink run out of headroom near the rails.
bpump vss vc i = v(scale) * (v(up) * fl_up_ratio * u(fl_vdd - fl_headroom - v(vc))
+ - v(dn) * u(v(vc) - fl_headroom)) + v(up) * v(dn) * fl_zero_charge / fl_reset_width
+ + fl_leak_vc * (1 - u(v(preset) - fl_vdd / 2))

* FILTER
r1 vc v1 {fl_r}
c1 v1 vss {fl_c1}
c2 vc vss {fl_c2}

* PRESET DAC
* fl_preset_off cuts the DAC from that time on, for hops without the preset.
bcode code vss v = u(v(code0) - fl_vdd / 2) + 2 * u(v(code1) - fl_vdd / 2) + 4 * u(v(code2) - fl_vdd / 2)
btap tap vss v = v(code) < 0.5 ? fl_tap0 : v(code) < 1.5 ? fl_tap1 : v(code) < 2.5 ? fl_tap2
+ : v(code) < 3.5 ? fl_tap3 : v(code) < 4.5 ? fl_tap4 : v(code) < 5.5 ? fl_tap5
+ : v(code) < 6.5 ? fl_tap6 : fl_tap7
bdac_vc vss vc i = u(v(preset) - fl_vdd / 2) * (time < fl_preset_off) * (v(tap) - v(vc)) / fl_rout_vc
bdac_v1 vss v1 i = u(v(preset) - fl_vdd / 2) * (time < fl_preset_off) * (v(tap) - v(v1)) / fl_rout_v1
+ + fl_leak_v1 * (1 - u(v(preset) - fl_vdd / 2))

* RING AND DIVIDERS
nring vc band0 band1 m0 m1 m2 m3 div_rst fb fl_ring
rout clk_out vss 1meg

.model fl_ring flashlock_ring (vdd={fl_vdd} centre={fl_centre} low={fl_low} high={fl_high}
+ a00={fl_a00} a01={fl_a01} a02={fl_a02} a03={fl_a03} a10={fl_a10} a11={fl_a11} a12={fl_a12} a13={fl_a13}
+ a20={fl_a20} a21={fl_a21} a22={fl_a22} a23={fl_a23} a30={fl_a30} a31={fl_a31} a32={fl_a32} a33={fl_a33}
+ restart_cycles={fl_restart_cycles} fb_delay={fl_fb_delay} vc_pole={fl_vc_pole})
.model fl_edge flashlock_edge (vdd={fl_vdd})
.model fl_sense adc_bridge (in_low={fl_vdd / 2} in_high={fl_vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
.model fl_high d_pullup
.model fl_invert d_inverter (rise_delay=1e-12 fall_delay=1e-12)
.model fl_flop d_dff (clk_delay={fl_flop_delay} set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model fl_reset_delay d_and (rise_delay={fl_reset_delay} fall_delay=1e-12)
.model fl_or d_or (rise_delay=1e-12 fall_delay=1e-12)
.model fl_and d_and (rise_delay=1e-12 fall_delay=1e-12)
.model fl_window d_nor (rise_delay=1e-12 fall_delay={fl_window})
.model fl_pulse dac_bridge (out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model fl_level dac_bridge (out_low=0 out_high={fl_vdd} t_rise=50p t_fall=50p)
.ends flashlock_model
