v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -360 0 0 {name=p3 lab=ref}
C {ipin.sym} -700 -320 0 0 {name=p4 lab=fb}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=en}
C {opin.sym} -700 -240 0 0 {name=p6 lab=up}
C {opin.sym} -700 -200 0 0 {name=p7 lab=upb}
C {opin.sym} -700 -160 0 0 {name=p8 lab=dn}
C {opin.sym} -700 -120 0 0 {name=p9 lab=dnb}
C {opin.sym} -700 -80 0 0 {name=p10 lab=inwin}
T {PHASE DETECTOR} -400 -560 0 0 0.5 0.5 {}
C {sky130_stdcells/conb_1.sym} -400 -300 0 0 {name=xtie VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -340 -320 0 0 {name=l1 lab=one}
C {lab_pin.sym} -340 -280 0 0 {name=l2 lab=zero}
C {sky130_stdcells/dfrtp_1.sym} -150 -440 0 0 {name=xref VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -460 0 1 {name=l3 lab=ref}
C {lab_pin.sym} -240 -440 0 1 {name=l4 lab=one}
C {lab_pin.sym} -240 -420 0 1 {name=l5 lab=clear}
C {lab_pin.sym} -60 -460 0 0 {name=l6 lab=upq}
C {sky130_stdcells/dfrtp_1.sym} -150 -240 0 0 {name=xfb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -240 -260 0 1 {name=l7 lab=fb}
C {lab_pin.sym} -240 -240 0 1 {name=l8 lab=one}
C {lab_pin.sym} -240 -220 0 1 {name=l9 lab=clear}
C {lab_pin.sym} -60 -260 0 0 {name=l10 lab=dnq}
T {RESET DELAY} 150 -560 0 0 0.5 0.5 {}
C {sky130_stdcells/inv_1.sym} 200 -300 0 0 {name=xenable VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -300 0 1 {name=l11 lab=en}
C {lab_pin.sym} 240 -300 0 0 {name=l12 lab=enb}
C {sky130_stdcells/a21oi_1.sym} 200 -440 0 0 {name=xclear VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 120 -480 0 1 {name=l13 lab=upq}
C {lab_pin.sym} 120 -440 0 1 {name=l14 lab=dnq}
C {lab_pin.sym} 120 -400 0 1 {name=l15 lab=enb}
C {lab_pin.sym} 280 -440 0 0 {name=l16 lab=clear0}
C {sky130_stdcells/inv_1.sym} 200 -200 0 0 {name=xdelay0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 -200 0 1 {name=l17 lab=clear0}
C {lab_pin.sym} 240 -200 0 0 {name=l18 lab=clear1}
C {sky130_stdcells/inv_1.sym} 340 -200 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 300 -200 0 1 {name=l19 lab=clear1}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=clear}
T {OUTPUT PAIRS} -400 -160 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -100 0 0 {name=Mup1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.84/0.42: first inverter on upq, light load on the flop} -355 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -70 0 0 {name=l21 lab=upi}
C {lab_pin.sym} -420 -100 0 1 {name=l22 lab=upq}
C {lab_pin.sym} -380 -130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -380 -100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=Mup2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42: minimum n} -355 20 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 -30 0 0 {name=l25 lab=upi}
C {lab_pin.sym} -420 0 0 1 {name=l26 lab=upq}
C {lab_pin.sym} -380 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -280 -100 0 0 {name=Mup3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1.68/0.84: drives up into the pump switches and the latch} -235 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 -70 0 0 {name=l29 lab=up}
C {lab_pin.sym} -300 -100 0 1 {name=l30 lab=upi}
C {lab_pin.sym} -260 -130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -260 -100 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -280 0 0 0 {name=Mup4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.84: as Mup3, n side} -235 20 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 -30 0 0 {name=l33 lab=up}
C {lab_pin.sym} -300 0 0 1 {name=l34 lab=upi}
C {lab_pin.sym} -260 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -260 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 120 0 0 {name=Mup5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42 pass pair: matches one inverter delay, so upb and up switch together} -355 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 90 0 0 {name=l37 lab=upt}
C {lab_pin.sym} -420 120 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} -380 150 0 0 {name=l39 lab=upq}
C {lab_pin.sym} -380 120 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 220 0 0 {name=Mup6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.84: p side of the pass pair} -355 240 0 0 0.15 0.15 {}
C {lab_pin.sym} -380 250 0 0 {name=l41 lab=upt}
C {lab_pin.sym} -420 220 0 1 {name=l42 lab=vss}
C {lab_pin.sym} -380 190 0 0 {name=l43 lab=upq}
C {lab_pin.sym} -380 220 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -280 120 0 0 {name=Mup7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=1.68/0.84: drives upb, same as up} -235 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 150 0 0 {name=l45 lab=upb}
C {lab_pin.sym} -300 120 0 1 {name=l46 lab=upt}
C {lab_pin.sym} -260 90 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} -260 120 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -280 220 0 0 {name=Mup8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.84: as Mup7, n side} -235 240 0 0 0.15 0.15 {}
C {lab_pin.sym} -260 190 0 0 {name=l49 lab=upb}
C {lab_pin.sym} -300 220 0 1 {name=l50 lab=upt}
C {lab_pin.sym} -260 250 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -260 220 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 -100 0 0 {name=Mup9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42: weak cross latch, pulls the up/upb crossing to mid-rail} -115 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 -70 0 0 {name=l53 lab=upb}
C {lab_pin.sym} -180 -100 0 1 {name=l54 lab=up}
C {lab_pin.sym} -140 -130 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} -140 -100 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=Mup10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42: as Mup9} -115 20 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 -30 0 0 {name=l57 lab=upb}
C {lab_pin.sym} -180 0 0 1 {name=l58 lab=up}
C {lab_pin.sym} -140 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -140 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -160 120 0 0 {name=Mup11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {W=0.42: as Mup9} -115 140 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 150 0 0 {name=l61 lab=up}
C {lab_pin.sym} -180 120 0 1 {name=l62 lab=upb}
C {lab_pin.sym} -140 90 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -140 120 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -160 220 0 0 {name=Mup12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {W=0.42: as Mup9} -115 240 0 0 0.15 0.15 {}
C {lab_pin.sym} -140 190 0 0 {name=l65 lab=up}
C {lab_pin.sym} -180 220 0 1 {name=l66 lab=upb}
C {lab_pin.sym} -140 250 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -140 220 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mdn1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mup1, dn side} 45 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -70 0 0 {name=l69 lab=dni}
C {lab_pin.sym} -20 -100 0 1 {name=l70 lab=dnq}
C {lab_pin.sym} 20 -130 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdn2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mup2, dn side} 45 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l73 lab=dni}
C {lab_pin.sym} -20 0 0 1 {name=l74 lab=dnq}
C {lab_pin.sym} 20 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 -100 0 0 {name=Mdn3 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mup3, dn side} 165 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -70 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 100 -100 0 1 {name=l78 lab=dni}
C {lab_pin.sym} 140 -130 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 140 -100 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 0 0 0 {name=Mdn4 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mup4, dn side} 165 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 -30 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 100 0 0 1 {name=l82 lab=dni}
C {lab_pin.sym} 140 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=Mdn5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mup5, dn side} 45 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 90 0 0 {name=l85 lab=dnt}
C {lab_pin.sym} -20 120 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 20 150 0 0 {name=l87 lab=dnq}
C {lab_pin.sym} 20 120 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=Mdn6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mup6, dn side} 45 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 250 0 0 {name=l89 lab=dnt}
C {lab_pin.sym} -20 220 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 20 190 0 0 {name=l91 lab=dnq}
C {lab_pin.sym} 20 220 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 120 0 0 {name=Mdn7 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mup7, dn side} 165 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 150 0 0 {name=l93 lab=dnb}
C {lab_pin.sym} 100 120 0 1 {name=l94 lab=dnt}
C {lab_pin.sym} 140 90 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 140 120 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 120 220 0 0 {name=Mdn8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mup8, dn side} 165 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 140 190 0 0 {name=l97 lab=dnb}
C {lab_pin.sym} 100 220 0 1 {name=l98 lab=dnt}
C {lab_pin.sym} 140 250 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 140 220 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -100 0 0 {name=Mdn9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mup9, dn side} 285 -80 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 -70 0 0 {name=l101 lab=dnb}
C {lab_pin.sym} 220 -100 0 1 {name=l102 lab=dn}
C {lab_pin.sym} 260 -130 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 260 -100 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=Mdn10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mup10, dn side} 285 20 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 -30 0 0 {name=l105 lab=dnb}
C {lab_pin.sym} 220 0 0 1 {name=l106 lab=dn}
C {lab_pin.sym} 260 30 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 120 0 0 {name=Mdn11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {as Mup11, dn side} 285 140 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 150 0 0 {name=l109 lab=dn}
C {lab_pin.sym} 220 120 0 1 {name=l110 lab=dnb}
C {lab_pin.sym} 260 90 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 260 120 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 220 0 0 {name=Mdn12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {as Mup12, dn side} 285 240 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 190 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 220 220 0 1 {name=l114 lab=dnb}
C {lab_pin.sym} 260 250 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 260 220 0 0 {name=l116 lab=vss}
T {LOCK WINDOW} 500 -560 0 0 0.5 0.5 {}
C {sky130_stdcells/nor2_1.sym} 550 -440 0 0 {name=xlead VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 490 -460 0 1 {name=l117 lab=upq}
C {lab_pin.sym} 490 -420 0 1 {name=l118 lab=dnq}
C {lab_pin.sym} 610 -440 0 0 {name=l119 lab=leadb}
C {sky130_fd_pr/res_high_po.sym} 700 -440 0 0 {name=Rwindow W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
T {L=15: RC with Mwindow gate, sets the 1 ns lock window} 745 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 -470 0 0 {name=l120 lab=leadb}
C {lab_pin.sym} 700 -410 0 0 {name=l121 lab=slow}
C {lab_pin.sym} 680 -440 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -440 0 0 {name=Mwindow L=3.0 W=3.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=3 W=3: gate capacitance of the window RC} 845 -420 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 -470 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 780 -440 0 1 {name=l124 lab=slow}
C {lab_pin.sym} 820 -410 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 820 -440 0 0 {name=l126 lab=vss}
C {sky130_stdcells/buf_1.sym} 900 -440 0 0 {name=xearly VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 860 -440 0 1 {name=l127 lab=slow}
C {lab_pin.sym} 940 -440 0 0 {name=l128 lab=early}
C {sky130_stdcells/inv_1.sym} 550 -300 0 0 {name=xsample VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 510 -300 0 1 {name=l129 lab=clear}
C {lab_pin.sym} 590 -300 0 0 {name=l130 lab=both}
C {sky130_stdcells/dfrtp_1.sym} 800 -300 0 0 {name=xwindow VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 710 -320 0 1 {name=l131 lab=both}
C {lab_pin.sym} 710 -300 0 1 {name=l132 lab=early}
C {lab_pin.sym} 710 -280 0 1 {name=l133 lab=en}
C {lab_pin.sym} 890 -320 0 0 {name=l134 lab=inwin}
T {WIRE LOADS} 500 -100 0 0 0.5 0.5 {}
C {capa.sym} 500 0 0 0 {name=Cw0 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 500 -30 0 0 {name=l135 lab=upq}
C {lab_pin.sym} 500 30 0 0 {name=l136 lab=vss}
C {capa.sym} 560 0 0 0 {name=Cw1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 560 -30 0 0 {name=l137 lab=dnq}
C {lab_pin.sym} 560 30 0 0 {name=l138 lab=vss}
C {capa.sym} 620 0 0 0 {name=Cw2 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 620 -30 0 0 {name=l139 lab=enb}
C {lab_pin.sym} 620 30 0 0 {name=l140 lab=vss}
C {capa.sym} 680 0 0 0 {name=Cw3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 680 -30 0 0 {name=l141 lab=clear}
C {lab_pin.sym} 680 30 0 0 {name=l142 lab=vss}
C {capa.sym} 740 0 0 0 {name=Cw4 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 740 -30 0 0 {name=l143 lab=leadb}
C {lab_pin.sym} 740 30 0 0 {name=l144 lab=vss}
C {capa.sym} 800 0 0 0 {name=Cw5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 -30 0 0 {name=l145 lab=both}
C {lab_pin.sym} 800 30 0 0 {name=l146 lab=vss}
C {capa.sym} 860 0 0 0 {name=Cw6 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 860 -30 0 0 {name=l147 lab=early}
C {lab_pin.sym} 860 30 0 0 {name=l148 lab=vss}
C {capa.sym} 920 0 0 0 {name=Cw7 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 920 -30 0 0 {name=l149 lab=upi}
C {lab_pin.sym} 920 30 0 0 {name=l150 lab=vss}
C {capa.sym} 980 0 0 0 {name=Cw8 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 980 -30 0 0 {name=l151 lab=upt}
C {lab_pin.sym} 980 30 0 0 {name=l152 lab=vss}
C {capa.sym} 1040 0 0 0 {name=Cw9 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1040 -30 0 0 {name=l153 lab=dni}
C {lab_pin.sym} 1040 30 0 0 {name=l154 lab=vss}
C {capa.sym} 1100 0 0 0 {name=Cw10 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 1100 -30 0 0 {name=l155 lab=dnt}
C {lab_pin.sym} 1100 30 0 0 {name=l156 lab=vss}
