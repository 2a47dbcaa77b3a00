v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=up}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=upb}
C {ipin.sym} -1200 -440 0 0 {name=p5 lab=dn}
C {ipin.sym} -1200 -400 0 0 {name=p6 lab=dnb}
C {ipin.sym} -1200 -360 0 0 {name=p7 lab=en}
C {ipin.sym} -1200 -320 0 0 {name=p8 lab=scale0}
C {ipin.sym} -1200 -280 0 0 {name=p9 lab=scale1}
C {ipin.sym} -1200 -240 0 0 {name=p10 lab=scale2}
C {ipin.sym} -1200 -200 0 0 {name=p11 lab=scale3}
C {ipin.sym} -1200 -160 0 0 {name=p12 lab=scale4}
C {ipin.sym} -1200 -120 0 0 {name=p13 lab=scale5}
C {iopin.sym} -1200 -80 0 0 {name=p14 lab=iref}
C {iopin.sym} -1200 -40 0 0 {name=p15 lab=iamp}
C {iopin.sym} -1200 0 0 0 {name=p16 lab=vc}
T {LEG SELECT} -1000 -680 0 0 0.5 0.5 {}
C {sky130_stdcells/inv_1.sym} -950 -600 0 0 {name=xenable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -600 0 1 {name=l1 lab=en}
C {lab_pin.sym} -910 -600 0 0 {name=l2 lab=enb}
C {sky130_stdcells/inv_1.sym} -950 -520 0 0 {name=xscale0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -520 0 1 {name=l3 lab=scale0}
C {lab_pin.sym} -910 -520 0 0 {name=l4 lab=scaleb0}
C {sky130_stdcells/inv_1.sym} -950 -460 0 0 {name=xscale1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -460 0 1 {name=l5 lab=scale1}
C {lab_pin.sym} -910 -460 0 0 {name=l6 lab=scaleb1}
C {sky130_stdcells/inv_1.sym} -950 -400 0 0 {name=xscale2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -400 0 1 {name=l7 lab=scale2}
C {lab_pin.sym} -910 -400 0 0 {name=l8 lab=scaleb2}
C {sky130_stdcells/inv_1.sym} -950 -340 0 0 {name=xscale3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -340 0 1 {name=l9 lab=scale3}
C {lab_pin.sym} -910 -340 0 0 {name=l10 lab=scaleb3}
C {sky130_stdcells/inv_1.sym} -950 -280 0 0 {name=xscale4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -280 0 1 {name=l11 lab=scale4}
C {lab_pin.sym} -910 -280 0 0 {name=l12 lab=scaleb4}
C {sky130_stdcells/inv_1.sym} -950 -220 0 0 {name=xscale5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -990 -220 0 1 {name=l13 lab=scale5}
C {lab_pin.sym} -910 -220 0 0 {name=l14 lab=scaleb5}
T {SWITCH DRIVE} -700 -680 0 0 0.5 0.5 {}
C {sky130_stdcells/nand2_1.sym} -700 -600 0 0 {name=xupvc_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -760 -620 0 1 {name=l15 lab=upb}
C {lab_pin.sym} -760 -580 0 1 {name=l16 lab=updummy_request}
C {lab_pin.sym} -640 -600 0 0 {name=l17 lab=upvc_request}
C {sky130_stdcells/nand2_1.sym} -700 -500 0 0 {name=xupdummy_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -760 -520 0 1 {name=l18 lab=up}
C {lab_pin.sym} -760 -480 0 1 {name=l19 lab=upvc_request}
C {lab_pin.sym} -640 -500 0 0 {name=l20 lab=updummy_request}
C {sky130_stdcells/nand2_1.sym} -400 -600 0 0 {name=xupvc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -620 0 1 {name=l21 lab=upvc_request}
C {lab_pin.sym} -460 -580 0 1 {name=l22 lab=en}
C {lab_pin.sym} -340 -600 0 0 {name=l23 lab=upvc}
C {sky130_stdcells/nor2_2.sym} -400 -500 0 0 {name=xupdummy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -520 0 1 {name=l24 lab=updummy_request}
C {lab_pin.sym} -460 -480 0 1 {name=l25 lab=enb}
C {lab_pin.sym} -340 -500 0 0 {name=l26 lab=updummy}
C {sky130_stdcells/nor2_1.sym} -700 -380 0 0 {name=xdnvc_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -760 -400 0 1 {name=l27 lab=dn}
C {lab_pin.sym} -760 -360 0 1 {name=l28 lab=dndummy_request}
C {lab_pin.sym} -640 -380 0 0 {name=l29 lab=dnvc_request}
C {sky130_stdcells/nor2_1.sym} -700 -280 0 0 {name=xdndummy_request VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -760 -300 0 1 {name=l30 lab=dnb}
C {lab_pin.sym} -760 -260 0 1 {name=l31 lab=dnvc_request}
C {lab_pin.sym} -640 -280 0 0 {name=l32 lab=dndummy_request}
C {sky130_stdcells/nor2_2.sym} -400 -380 0 0 {name=xdnvc VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -400 0 1 {name=l33 lab=dnvc_request}
C {lab_pin.sym} -460 -360 0 1 {name=l34 lab=enb}
C {lab_pin.sym} -340 -380 0 0 {name=l35 lab=dnvc}
C {sky130_stdcells/nand2_2.sym} -400 -280 0 0 {name=xdndummy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -460 -300 0 1 {name=l36 lab=dndummy_request}
C {lab_pin.sym} -460 -260 0 1 {name=l37 lab=en}
C {lab_pin.sym} -340 -280 0 0 {name=l38 lab=dndummy}
T {REFERENCE} -300 -680 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 0 0 {name=Mrefn L=8 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8 W=4 nf=4: iref diode, four 0.75 uA units, long for matching} -255 -540 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 -590 0 0 {name=l39 lab=iref}
C {lab_pin.sym} -320 -560 0 1 {name=l40 lab=iref}
C {lab_pin.sym} -280 -530 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -280 -560 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 -560 0 0 {name=Mmirn L=8 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mrefn: copies iref to the p reference} -105 -540 0 0 0.15 0.15 {}
C {lab_pin.sym} -130 -590 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} -170 -560 0 1 {name=l44 lab=iref}
C {lab_pin.sym} -130 -530 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -130 -560 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -560 0 0 {name=Mrefp L=4 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4 W=16 nf=4: p diode of four up units} 45 -540 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -530 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} -20 -560 0 1 {name=l48 lab=pbias}
C {lab_pin.sym} 20 -590 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 -560 0 0 {name=l50 lab=vdd}
T {UP LEGS} 200 -680 0 0 0.5 0.5 {}
T {DOWN LEGS} 200 -300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 0 {name=Mup0 L=4 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4, 1 unit(s) of W=4: 0.75 uA each, long for output resistance} 245 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -590 0 0 {name=l51 lab=upleg0}
C {lab_pin.sym} 180 -620 0 1 {name=l52 lab=pbias}
C {lab_pin.sym} 220 -650 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 220 -620 0 0 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -520 0 0 {name=Mupon0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=0.35 lvt, 1 unit(s) of W=1: leg to uptail when scale0 = 1} 245 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -490 0 0 {name=l55 lab=uptail}
C {lab_pin.sym} 180 -520 0 1 {name=l56 lab=scaleb0}
C {lab_pin.sym} 220 -550 0 0 {name=l57 lab=upleg0}
C {lab_pin.sym} 220 -520 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 270 -520 0 0 {name=Mupoff0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mupon0: idle leg to dummy} 315 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 290 -490 0 0 {name=l59 lab=dummy}
C {lab_pin.sym} 250 -520 0 1 {name=l60 lab=scale0}
C {lab_pin.sym} 290 -550 0 0 {name=l61 lab=upleg0}
C {lab_pin.sym} 290 -520 0 0 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -240 0 0 {name=Mdnon0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.15, 1 unit(s) of W=0.5: leg to dntail when scale0 = 1} 245 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -270 0 0 {name=l63 lab=dntail}
C {lab_pin.sym} 180 -240 0 1 {name=l64 lab=scale0}
C {lab_pin.sym} 220 -210 0 0 {name=l65 lab=dnleg0}
C {lab_pin.sym} 220 -240 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 270 -240 0 0 {name=Mdnoff0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnon0: idle leg to dummy} 315 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 290 -270 0 0 {name=l67 lab=dummy}
C {lab_pin.sym} 250 -240 0 1 {name=l68 lab=scaleb0}
C {lab_pin.sym} 290 -210 0 0 {name=l69 lab=dnleg0}
C {lab_pin.sym} 290 -240 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=Mdn0 L=8 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8, 1 unit(s) of W=1: 0.75 uA each, same unit as Mrefn} 245 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -170 0 0 {name=l71 lab=dnleg0}
C {lab_pin.sym} 180 -140 0 1 {name=l72 lab=iref}
C {lab_pin.sym} 220 -110 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 220 -140 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 350 -620 0 0 {name=Mup1 L=4 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4, 2 unit(s) of W=4: 0.75 uA each, long for output resistance} 395 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 370 -590 0 0 {name=l75 lab=upleg1}
C {lab_pin.sym} 330 -620 0 1 {name=l76 lab=pbias}
C {lab_pin.sym} 370 -650 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 370 -620 0 0 {name=l78 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 -520 0 0 {name=Mupon1 L=0.35 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=0.35 lvt, 2 unit(s) of W=1: leg to uptail when scale1 = 1} 395 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 370 -490 0 0 {name=l79 lab=uptail}
C {lab_pin.sym} 330 -520 0 1 {name=l80 lab=scaleb1}
C {lab_pin.sym} 370 -550 0 0 {name=l81 lab=upleg1}
C {lab_pin.sym} 370 -520 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -520 0 0 {name=Mupoff1 L=0.35 W=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mupon1: idle leg to dummy} 465 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -490 0 0 {name=l83 lab=dummy}
C {lab_pin.sym} 400 -520 0 1 {name=l84 lab=scale1}
C {lab_pin.sym} 440 -550 0 0 {name=l85 lab=upleg1}
C {lab_pin.sym} 440 -520 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 350 -240 0 0 {name=Mdnon1 L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.15, 2 unit(s) of W=0.5: leg to dntail when scale1 = 1} 395 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 370 -270 0 0 {name=l87 lab=dntail}
C {lab_pin.sym} 330 -240 0 1 {name=l88 lab=scale1}
C {lab_pin.sym} 370 -210 0 0 {name=l89 lab=dnleg1}
C {lab_pin.sym} 370 -240 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -240 0 0 {name=Mdnoff1 L=0.15 W=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnon1: idle leg to dummy} 465 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -270 0 0 {name=l91 lab=dummy}
C {lab_pin.sym} 400 -240 0 1 {name=l92 lab=scaleb1}
C {lab_pin.sym} 440 -210 0 0 {name=l93 lab=dnleg1}
C {lab_pin.sym} 440 -240 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 350 -140 0 0 {name=Mdn1 L=8 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8, 2 unit(s) of W=1: 0.75 uA each, same unit as Mrefn} 395 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 370 -170 0 0 {name=l95 lab=dnleg1}
C {lab_pin.sym} 330 -140 0 1 {name=l96 lab=iref}
C {lab_pin.sym} 370 -110 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 370 -140 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -620 0 0 {name=Mup2 L=4 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4, 4 unit(s) of W=4: 0.75 uA each, long for output resistance} 545 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -590 0 0 {name=l99 lab=upleg2}
C {lab_pin.sym} 480 -620 0 1 {name=l100 lab=pbias}
C {lab_pin.sym} 520 -650 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 520 -620 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -520 0 0 {name=Mupon2 L=0.35 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=0.35 lvt, 4 unit(s) of W=1: leg to uptail when scale2 = 1} 545 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -490 0 0 {name=l103 lab=uptail}
C {lab_pin.sym} 480 -520 0 1 {name=l104 lab=scaleb2}
C {lab_pin.sym} 520 -550 0 0 {name=l105 lab=upleg2}
C {lab_pin.sym} 520 -520 0 0 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 -520 0 0 {name=Mupoff2 L=0.35 W=4 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mupon2: idle leg to dummy} 615 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 590 -490 0 0 {name=l107 lab=dummy}
C {lab_pin.sym} 550 -520 0 1 {name=l108 lab=scale2}
C {lab_pin.sym} 590 -550 0 0 {name=l109 lab=upleg2}
C {lab_pin.sym} 590 -520 0 0 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -240 0 0 {name=Mdnon2 L=0.15 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.15, 4 unit(s) of W=0.5: leg to dntail when scale2 = 1} 545 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -270 0 0 {name=l111 lab=dntail}
C {lab_pin.sym} 480 -240 0 1 {name=l112 lab=scale2}
C {lab_pin.sym} 520 -210 0 0 {name=l113 lab=dnleg2}
C {lab_pin.sym} 520 -240 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 570 -240 0 0 {name=Mdnoff2 L=0.15 W=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnon2: idle leg to dummy} 615 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 590 -270 0 0 {name=l115 lab=dummy}
C {lab_pin.sym} 550 -240 0 1 {name=l116 lab=scaleb2}
C {lab_pin.sym} 590 -210 0 0 {name=l117 lab=dnleg2}
C {lab_pin.sym} 590 -240 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=Mdn2 L=8 W=4 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8, 4 unit(s) of W=1: 0.75 uA each, same unit as Mrefn} 545 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 -170 0 0 {name=l119 lab=dnleg2}
C {lab_pin.sym} 480 -140 0 1 {name=l120 lab=iref}
C {lab_pin.sym} 520 -110 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 520 -140 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 650 -620 0 0 {name=Mup3 L=4 W=32 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4, 8 unit(s) of W=4: 0.75 uA each, long for output resistance} 695 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 670 -590 0 0 {name=l123 lab=upleg3}
C {lab_pin.sym} 630 -620 0 1 {name=l124 lab=pbias}
C {lab_pin.sym} 670 -650 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 670 -620 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -520 0 0 {name=Mupon3 L=0.35 W=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=0.35 lvt, 8 unit(s) of W=1: leg to uptail when scale3 = 1} 695 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 670 -490 0 0 {name=l127 lab=uptail}
C {lab_pin.sym} 630 -520 0 1 {name=l128 lab=scaleb3}
C {lab_pin.sym} 670 -550 0 0 {name=l129 lab=upleg3}
C {lab_pin.sym} 670 -520 0 0 {name=l130 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -520 0 0 {name=Mupoff3 L=0.35 W=8 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mupon3: idle leg to dummy} 765 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 -490 0 0 {name=l131 lab=dummy}
C {lab_pin.sym} 700 -520 0 1 {name=l132 lab=scale3}
C {lab_pin.sym} 740 -550 0 0 {name=l133 lab=upleg3}
C {lab_pin.sym} 740 -520 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 650 -240 0 0 {name=Mdnon3 L=0.15 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.15, 8 unit(s) of W=0.5: leg to dntail when scale3 = 1} 695 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 670 -270 0 0 {name=l135 lab=dntail}
C {lab_pin.sym} 630 -240 0 1 {name=l136 lab=scale3}
C {lab_pin.sym} 670 -210 0 0 {name=l137 lab=dnleg3}
C {lab_pin.sym} 670 -240 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 -240 0 0 {name=Mdnoff3 L=0.15 W=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnon3: idle leg to dummy} 765 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 -270 0 0 {name=l139 lab=dummy}
C {lab_pin.sym} 700 -240 0 1 {name=l140 lab=scaleb3}
C {lab_pin.sym} 740 -210 0 0 {name=l141 lab=dnleg3}
C {lab_pin.sym} 740 -240 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 650 -140 0 0 {name=Mdn3 L=8 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8, 8 unit(s) of W=1: 0.75 uA each, same unit as Mrefn} 695 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 670 -170 0 0 {name=l143 lab=dnleg3}
C {lab_pin.sym} 630 -140 0 1 {name=l144 lab=iref}
C {lab_pin.sym} 670 -110 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 670 -140 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -620 0 0 {name=Mup4 L=4 W=64 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4, 16 unit(s) of W=4: 0.75 uA each, long for output resistance} 845 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -590 0 0 {name=l147 lab=upleg4}
C {lab_pin.sym} 780 -620 0 1 {name=l148 lab=pbias}
C {lab_pin.sym} 820 -650 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 820 -620 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -520 0 0 {name=Mupon4 L=0.35 W=16 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=0.35 lvt, 16 unit(s) of W=1: leg to uptail when scale4 = 1} 845 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -490 0 0 {name=l151 lab=uptail}
C {lab_pin.sym} 780 -520 0 1 {name=l152 lab=scaleb4}
C {lab_pin.sym} 820 -550 0 0 {name=l153 lab=upleg4}
C {lab_pin.sym} 820 -520 0 0 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 870 -520 0 0 {name=Mupoff4 L=0.35 W=16 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mupon4: idle leg to dummy} 915 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 890 -490 0 0 {name=l155 lab=dummy}
C {lab_pin.sym} 850 -520 0 1 {name=l156 lab=scale4}
C {lab_pin.sym} 890 -550 0 0 {name=l157 lab=upleg4}
C {lab_pin.sym} 890 -520 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -240 0 0 {name=Mdnon4 L=0.15 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.15, 16 unit(s) of W=0.5: leg to dntail when scale4 = 1} 845 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -270 0 0 {name=l159 lab=dntail}
C {lab_pin.sym} 780 -240 0 1 {name=l160 lab=scale4}
C {lab_pin.sym} 820 -210 0 0 {name=l161 lab=dnleg4}
C {lab_pin.sym} 820 -240 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 870 -240 0 0 {name=Mdnoff4 L=0.15 W=8 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnon4: idle leg to dummy} 915 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 890 -270 0 0 {name=l163 lab=dummy}
C {lab_pin.sym} 850 -240 0 1 {name=l164 lab=scaleb4}
C {lab_pin.sym} 890 -210 0 0 {name=l165 lab=dnleg4}
C {lab_pin.sym} 890 -240 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=Mdn4 L=8 W=16 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8, 16 unit(s) of W=1: 0.75 uA each, same unit as Mrefn} 845 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -170 0 0 {name=l167 lab=dnleg4}
C {lab_pin.sym} 780 -140 0 1 {name=l168 lab=iref}
C {lab_pin.sym} 820 -110 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 820 -140 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 -620 0 0 {name=Mup5 L=4 W=128 nf=32 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4, 32 unit(s) of W=4: 0.75 uA each, long for output resistance} 995 -600 0 0 0.15 0.15 {}
C {lab_pin.sym} 970 -590 0 0 {name=l171 lab=upleg5}
C {lab_pin.sym} 930 -620 0 1 {name=l172 lab=pbias}
C {lab_pin.sym} 970 -650 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 970 -620 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 950 -520 0 0 {name=Mupon5 L=0.35 W=32 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=0.35 lvt, 32 unit(s) of W=1: leg to uptail when scale5 = 1} 995 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 970 -490 0 0 {name=l175 lab=uptail}
C {lab_pin.sym} 930 -520 0 1 {name=l176 lab=scaleb5}
C {lab_pin.sym} 970 -550 0 0 {name=l177 lab=upleg5}
C {lab_pin.sym} 970 -520 0 0 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -520 0 0 {name=Mupoff5 L=0.35 W=32 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mupon5: idle leg to dummy} 1065 -500 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -490 0 0 {name=l179 lab=dummy}
C {lab_pin.sym} 1000 -520 0 1 {name=l180 lab=scale5}
C {lab_pin.sym} 1040 -550 0 0 {name=l181 lab=upleg5}
C {lab_pin.sym} 1040 -520 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 -240 0 0 {name=Mdnon5 L=0.15 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.15, 32 unit(s) of W=0.5: leg to dntail when scale5 = 1} 995 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 970 -270 0 0 {name=l183 lab=dntail}
C {lab_pin.sym} 930 -240 0 1 {name=l184 lab=scale5}
C {lab_pin.sym} 970 -210 0 0 {name=l185 lab=dnleg5}
C {lab_pin.sym} 970 -240 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -240 0 0 {name=Mdnoff5 L=0.15 W=16 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnon5: idle leg to dummy} 1065 -220 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -270 0 0 {name=l187 lab=dummy}
C {lab_pin.sym} 1000 -240 0 1 {name=l188 lab=scaleb5}
C {lab_pin.sym} 1040 -210 0 0 {name=l189 lab=dnleg5}
C {lab_pin.sym} 1040 -240 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 950 -140 0 0 {name=Mdn5 L=8 W=32 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=8, 32 unit(s) of W=1: 0.75 uA each, same unit as Mrefn} 995 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 970 -170 0 0 {name=l191 lab=dnleg5}
C {lab_pin.sym} 930 -140 0 1 {name=l192 lab=iref}
C {lab_pin.sym} 970 -110 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 970 -140 0 0 {name=l194 lab=vss}
T {STEERING} 1200 -680 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=Mupvc L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=0.5 W=4: up steering to vc, long so that threshold mismatch with the dummy side stays small} 1245 -540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -530 0 0 {name=l195 lab=vc}
C {lab_pin.sym} 1180 -560 0 1 {name=l196 lab=upvc}
C {lab_pin.sym} 1220 -590 0 0 {name=l197 lab=uptail}
C {lab_pin.sym} 1220 -560 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -560 0 0 {name=Mupdummy L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mupvc: up steering to dummy} 1395 -540 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 -530 0 0 {name=l199 lab=dummy}
C {lab_pin.sym} 1330 -560 0 1 {name=l200 lab=updummy}
C {lab_pin.sym} 1370 -590 0 0 {name=l201 lab=uptail}
C {lab_pin.sym} 1370 -560 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=Mdnvc L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=0.5 W=2: down steering to vc, long as Mupvc} 1245 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 -430 0 0 {name=l203 lab=vc}
C {lab_pin.sym} 1180 -400 0 1 {name=l204 lab=dnvc}
C {lab_pin.sym} 1220 -370 0 0 {name=l205 lab=dntail}
C {lab_pin.sym} 1220 -400 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -400 0 0 {name=Mdndummy L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mdnvc: down steering to dummy} 1395 -380 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 -430 0 0 {name=l207 lab=dummy}
C {lab_pin.sym} 1330 -400 0 1 {name=l208 lab=dndummy}
C {lab_pin.sym} 1370 -370 0 0 {name=l209 lab=dntail}
C {lab_pin.sym} 1370 -400 0 0 {name=l210 lab=vss}
T {REPLICA AMPLIFIER} -300 0 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=Mampbias L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=2 W=4: iamp diode} -255 120 0 0 0.15 0.15 {}
C {lab_pin.sym} -280 70 0 0 {name=l211 lab=iamp}
C {lab_pin.sym} -320 100 0 1 {name=l212 lab=iamp}
C {lab_pin.sym} -280 130 0 0 {name=l213 lab=vss}
C {lab_pin.sym} -280 100 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -150 100 0 0 {name=Mntail L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mampbias: n pair tail} -105 120 0 0 0.15 0.15 {}
C {lab_pin.sym} -130 70 0 0 {name=l215 lab=ntailamp}
C {lab_pin.sym} -170 100 0 1 {name=l216 lab=iamp}
C {lab_pin.sym} -130 130 0 0 {name=l217 lab=vss}
C {lab_pin.sym} -130 100 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mpmir L=2 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mampbias: feeds the p tail mirror} 45 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 70 0 0 {name=l219 lab=pbiasamp}
C {lab_pin.sym} -20 100 0 1 {name=l220 lab=iamp}
C {lab_pin.sym} 20 130 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpmirp L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=2 W=8: p tail mirror diode} 45 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 30 0 0 {name=l223 lab=pbiasamp}
C {lab_pin.sym} -20 0 0 1 {name=l224 lab=pbiasamp}
C {lab_pin.sym} 20 -30 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=Mptail L=2 W=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mpmirp: p pair tail} 195 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 170 30 0 0 {name=l227 lab=ptailamp}
C {lab_pin.sym} 130 0 0 1 {name=l228 lab=pbiasamp}
C {lab_pin.sym} 170 -30 0 0 {name=l229 lab=vdd}
C {lab_pin.sym} 170 0 0 0 {name=l230 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mnin1 L=4.0 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=4 W=8: n input, 32 um2 so that mismatch offset stays near 1 mV} 345 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 70 0 0 {name=l231 lab=first}
C {lab_pin.sym} 280 100 0 1 {name=l232 lab=vc}
C {lab_pin.sym} 320 130 0 0 {name=l233 lab=ntailamp}
C {lab_pin.sym} 320 100 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=Mnin2 L=4.0 W=8.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mnin1} 495 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 470 70 0 0 {name=l235 lab=nload}
C {lab_pin.sym} 430 100 0 1 {name=l236 lab=dummy}
C {lab_pin.sym} 470 130 0 0 {name=l237 lab=ntailamp}
C {lab_pin.sym} 470 100 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=Mnload1 L=4.0 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=4 W=4 lvt: load, holds nload near first so that both n inputs keep drain room up to vdd - 0.35 V} 345 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 320 30 0 0 {name=l239 lab=first}
C {lab_pin.sym} 280 0 0 1 {name=l240 lab=nload}
C {lab_pin.sym} 320 -30 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l242 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 0 0 0 {name=Mnload2 L=4.0 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {as Mnload1} 495 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 470 30 0 0 {name=l243 lab=nload}
C {lab_pin.sym} 430 0 0 1 {name=l244 lab=nload}
C {lab_pin.sym} 470 -30 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 470 0 0 0 {name=l246 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mpin1 L=4.0 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=4 W=16: p input down to vc = 0.35 V, standard threshold because lvt ran short of drain room when hot} 645 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 30 0 0 {name=l247 lab=first}
C {lab_pin.sym} 580 0 0 1 {name=l248 lab=vc}
C {lab_pin.sym} 620 -30 0 0 {name=l249 lab=ptailamp}
C {lab_pin.sym} 620 0 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=Mpin2 L=4.0 W=16.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mpin1} 795 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 30 0 0 {name=l251 lab=pload}
C {lab_pin.sym} 730 0 0 1 {name=l252 lab=dummy}
C {lab_pin.sym} 770 -30 0 0 {name=l253 lab=ptailamp}
C {lab_pin.sym} 770 0 0 0 {name=l254 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mpload1 L=4.0 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=4 W=1: load of the p pair} 645 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 620 70 0 0 {name=l255 lab=first}
C {lab_pin.sym} 580 100 0 1 {name=l256 lab=pload}
C {lab_pin.sym} 620 130 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=Mpload2 L=4.0 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mpload1} 795 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 770 70 0 0 {name=l259 lab=pload}
C {lab_pin.sym} 730 100 0 1 {name=l260 lab=pload}
C {lab_pin.sym} 770 130 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 770 100 0 0 {name=l262 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=Mout L=3.0 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=3 W=2: output sink for the full leg current into dummy, long so that first sits high enough for the n inputs near vdd - 0.35 V} 945 120 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 70 0 0 {name=l263 lab=dummy}
C {lab_pin.sym} 880 100 0 1 {name=l264 lab=first}
C {lab_pin.sym} 920 130 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Moutload L=2 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
T {L=2 W=16 nf=4: output source, capacitively pushed by first} 945 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 920 30 0 0 {name=l267 lab=dummy}
C {lab_pin.sym} 880 0 0 1 {name=l268 lab=pushgate}
C {lab_pin.sym} 920 -30 0 0 {name=l269 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l270 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 150 0 0 {name=Cpush W=12.0 L=12.0 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {12 x 12 um: couples first to the source gate for push-pull} 1195 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1150 120 0 0 {name=l271 lab=first}
C {lab_pin.sym} 1150 180 0 0 {name=l272 lab=pushgate}
C {sky130_fd_pr/res_high_po.sym} 1250 150 0 0 {name=Rpush W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {L=100: sets the source's rest bias from pbiasamp} 1295 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1250 120 0 0 {name=l273 lab=pbiasamp}
C {lab_pin.sym} 1250 180 0 0 {name=l274 lab=pushgate}
C {lab_pin.sym} 1230 150 0 1 {name=l275 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 50 0 0 {name=Ccomp W=22.2 L=22.2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {22.2 x 22.2 um: 1.0 pF Miller compensation, for the larger input pairs} 1095 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1050 20 0 0 {name=l276 lab=dummy}
C {lab_pin.sym} 1050 80 0 0 {name=l277 lab=compensation}
C {sky130_fd_pr/res_high_po.sym} 1050 150 0 0 {name=Rcomp W=0.35 L=31.2 model=res_high_po spiceprefix=X mult=1}
T {L=31.2: 32 kOhm, puts the zero near the output pole} 1095 170 0 0 0.15 0.15 {}
C {lab_pin.sym} 1050 120 0 0 {name=l278 lab=compensation}
C {lab_pin.sym} 1050 180 0 0 {name=l279 lab=first}
C {lab_pin.sym} 1030 150 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 50 0 0 {name=Cdummy W=15.7 L=15.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {15.7 x 15.7 um: holds dummy steady through the steering edges} 1195 70 0 0 0.15 0.15 {}
C {lab_pin.sym} 1150 20 0 0 {name=l281 lab=dummy}
C {lab_pin.sym} 1150 80 0 0 {name=l282 lab=vss}
T {WIRE LOADS} -300 250 0 0 0.5 0.5 {}
C {capa.sym} -300 350 0 0 {name=Cw0 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -300 320 0 0 {name=l283 lab=enb}
C {lab_pin.sym} -300 380 0 0 {name=l284 lab=vss}
C {capa.sym} -240 350 0 0 {name=Cw1 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -240 320 0 0 {name=l285 lab=upvc}
C {lab_pin.sym} -240 380 0 0 {name=l286 lab=vss}
C {capa.sym} -180 350 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -180 320 0 0 {name=l287 lab=updummy}
C {lab_pin.sym} -180 380 0 0 {name=l288 lab=vss}
C {capa.sym} -120 350 0 0 {name=Cw3 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -120 320 0 0 {name=l289 lab=dnvc}
C {lab_pin.sym} -120 380 0 0 {name=l290 lab=vss}
C {capa.sym} -60 350 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -60 320 0 0 {name=l291 lab=dndummy}
C {lab_pin.sym} -60 380 0 0 {name=l292 lab=vss}
C {capa.sym} 0 350 0 0 {name=Cw5 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 320 0 0 {name=l293 lab=upvc_request}
C {lab_pin.sym} 0 380 0 0 {name=l294 lab=vss}
C {capa.sym} 60 350 0 0 {name=Cw6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 60 320 0 0 {name=l295 lab=updummy_request}
C {lab_pin.sym} 60 380 0 0 {name=l296 lab=vss}
C {capa.sym} 120 350 0 0 {name=Cw7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 120 320 0 0 {name=l297 lab=dnvc_request}
C {lab_pin.sym} 120 380 0 0 {name=l298 lab=vss}
C {capa.sym} 180 350 0 0 {name=Cw8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 180 320 0 0 {name=l299 lab=dndummy_request}
C {lab_pin.sym} 180 380 0 0 {name=l300 lab=vss}
C {capa.sym} 240 350 0 0 {name=Cw9 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 240 320 0 0 {name=l301 lab=iref}
C {lab_pin.sym} 240 380 0 0 {name=l302 lab=vss}
C {capa.sym} 300 350 0 0 {name=Cw10 m=1 value=6f lvs_ignore=open}
C {lab_pin.sym} 300 320 0 0 {name=l303 lab=pbias}
C {lab_pin.sym} 300 380 0 0 {name=l304 lab=vss}
C {capa.sym} 360 350 0 0 {name=Cw11 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 360 320 0 0 {name=l305 lab=uptail}
C {lab_pin.sym} 360 380 0 0 {name=l306 lab=vss}
C {capa.sym} 420 350 0 0 {name=Cw12 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 420 320 0 0 {name=l307 lab=dntail}
C {lab_pin.sym} 420 380 0 0 {name=l308 lab=vss}
C {capa.sym} 480 350 0 0 {name=Cw13 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 480 320 0 0 {name=l309 lab=dummy}
C {lab_pin.sym} 480 380 0 0 {name=l310 lab=vss}
C {capa.sym} 540 350 0 0 {name=Cw14 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 540 320 0 0 {name=l311 lab=pbiasamp}
C {lab_pin.sym} 540 380 0 0 {name=l312 lab=vss}
C {capa.sym} 600 350 0 0 {name=Cw15 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 600 320 0 0 {name=l313 lab=ntailamp}
C {lab_pin.sym} 600 380 0 0 {name=l314 lab=vss}
C {capa.sym} 660 350 0 0 {name=Cw16 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 660 320 0 0 {name=l315 lab=ptailamp}
C {lab_pin.sym} 660 380 0 0 {name=l316 lab=vss}
C {capa.sym} 720 350 0 0 {name=Cw17 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 720 320 0 0 {name=l317 lab=nload}
C {lab_pin.sym} 720 380 0 0 {name=l318 lab=vss}
C {capa.sym} 780 350 0 0 {name=Cw18 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 780 320 0 0 {name=l319 lab=pload}
C {lab_pin.sym} 780 380 0 0 {name=l320 lab=vss}
C {capa.sym} 840 350 0 0 {name=Cw19 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 840 320 0 0 {name=l321 lab=scaleb0}
C {lab_pin.sym} 840 380 0 0 {name=l322 lab=vss}
C {capa.sym} -300 450 0 0 {name=Cw20 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -300 420 0 0 {name=l323 lab=scaleb1}
C {lab_pin.sym} -300 480 0 0 {name=l324 lab=vss}
C {capa.sym} -240 450 0 0 {name=Cw21 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -240 420 0 0 {name=l325 lab=scaleb2}
C {lab_pin.sym} -240 480 0 0 {name=l326 lab=vss}
C {capa.sym} -180 450 0 0 {name=Cw22 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -180 420 0 0 {name=l327 lab=scaleb3}
C {lab_pin.sym} -180 480 0 0 {name=l328 lab=vss}
C {capa.sym} -120 450 0 0 {name=Cw23 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -120 420 0 0 {name=l329 lab=scaleb4}
C {lab_pin.sym} -120 480 0 0 {name=l330 lab=vss}
C {capa.sym} -60 450 0 0 {name=Cw24 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} -60 420 0 0 {name=l331 lab=scaleb5}
C {lab_pin.sym} -60 480 0 0 {name=l332 lab=vss}
C {capa.sym} 0 450 0 0 {name=Cw25 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 0 420 0 0 {name=l333 lab=upleg0}
C {lab_pin.sym} 0 480 0 0 {name=l334 lab=vss}
C {capa.sym} 60 450 0 0 {name=Cw26 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 60 420 0 0 {name=l335 lab=upleg1}
C {lab_pin.sym} 60 480 0 0 {name=l336 lab=vss}
C {capa.sym} 120 450 0 0 {name=Cw27 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 120 420 0 0 {name=l337 lab=upleg2}
C {lab_pin.sym} 120 480 0 0 {name=l338 lab=vss}
C {capa.sym} 180 450 0 0 {name=Cw28 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 180 420 0 0 {name=l339 lab=upleg3}
C {lab_pin.sym} 180 480 0 0 {name=l340 lab=vss}
C {capa.sym} 240 450 0 0 {name=Cw29 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 240 420 0 0 {name=l341 lab=upleg4}
C {lab_pin.sym} 240 480 0 0 {name=l342 lab=vss}
C {capa.sym} 300 450 0 0 {name=Cw30 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 300 420 0 0 {name=l343 lab=upleg5}
C {lab_pin.sym} 300 480 0 0 {name=l344 lab=vss}
C {capa.sym} 360 450 0 0 {name=Cw31 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 360 420 0 0 {name=l345 lab=dnleg0}
C {lab_pin.sym} 360 480 0 0 {name=l346 lab=vss}
C {capa.sym} 420 450 0 0 {name=Cw32 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 420 420 0 0 {name=l347 lab=dnleg1}
C {lab_pin.sym} 420 480 0 0 {name=l348 lab=vss}
C {capa.sym} 480 450 0 0 {name=Cw33 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 480 420 0 0 {name=l349 lab=dnleg2}
C {lab_pin.sym} 480 480 0 0 {name=l350 lab=vss}
C {capa.sym} 540 450 0 0 {name=Cw34 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 540 420 0 0 {name=l351 lab=dnleg3}
C {lab_pin.sym} 540 480 0 0 {name=l352 lab=vss}
C {capa.sym} 600 450 0 0 {name=Cw35 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 420 0 0 {name=l353 lab=dnleg4}
C {lab_pin.sym} 600 480 0 0 {name=l354 lab=vss}
C {capa.sym} 660 450 0 0 {name=Cw36 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 660 420 0 0 {name=l355 lab=dnleg5}
C {lab_pin.sym} 660 480 0 0 {name=l356 lab=vss}
C {capa.sym} 720 450 0 0 {name=Cw37 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 720 420 0 0 {name=l357 lab=first}
C {lab_pin.sym} 720 480 0 0 {name=l358 lab=vss}
C {capa.sym} 780 450 0 0 {name=Cw38 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 780 420 0 0 {name=l359 lab=compensation}
C {lab_pin.sym} 780 480 0 0 {name=l360 lab=vss}
C {capa.sym} 840 450 0 0 {name=Cw39 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 840 420 0 0 {name=l361 lab=pushgate}
C {lab_pin.sym} 840 480 0 0 {name=l362 lab=vss}
