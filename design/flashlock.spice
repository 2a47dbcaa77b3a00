* flashlock analog top

* Inter-block wire loads are estimated at 0.15 fF per um of route and at least 2 fF a net.
* Routes: vc 100 um, v1 60 um, ck 40 um, ck2 20 um, fb 60 um, pump controls 20 um, bias lines 80 um.

.subckt flashlock_analog vdd vss ref bias_en cp_en scale0 scale1 scale2 scale3 scale4 scale5
+ preset code0 code1 code2 band0 band1 m0 m1 m2 m3 div_rst bypass clk_out fb inwin rst_n

* BIAS
xbias vdd vss bias_en icp iring iamp bias

* PHASE DETECTOR AND PUMP
xpfd vdd vss ref fb cp_en up upb dn dnb inwin pfd
xcp vdd vss up upb dn dnb cp_en scale0 scale1 scale2 scale3 scale4 scale5 icp iamp vc cp

* FILTER AND PRESET
xlpf vc v1 vss lpf
xdac vdd vss preset code0 code1 code2 preset vc v1 dac

* OSCILLATOR AND DIVIDERS
xring vdd vss vc band0 band1 iring ck ring
xdiv2 vdd vss ck ck2 div2
xdivm vdd vss ck2 m0 m1 m2 m3 div_rst fb divm

* OUTPUT
xbuf vdd vss ck ref bypass rst_n clk_out buf

* WIRE LOADS
cw_vc vc vss 15f
cw_v1 v1 vss 9f
cw_ck ck vss 6f
cw_ck2 ck2 vss 3f
cw_fb fb vss 9f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
cw_icp icp vss 12f
cw_iring iring vss 12f
cw_iamp iamp vss 12f
cw_ref ref vss 9f
.ends flashlock_analog
