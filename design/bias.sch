v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=en}
C {opin.sym} -400 -680 0 0 {name=p4 lab=icp}
C {opin.sym} -400 -640 0 0 {name=p5 lab=iring}
C {opin.sym} -400 -600 0 0 {name=p6 lab=iamp}
T {ENABLE} -200 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=Menp L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=en}
C {lab_pin.sym} -80 -670 0 1 {name=l2 sig_type=std_logic lab=enb}
C {lab_pin.sym} -80 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static, minimum} -10 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -580 0 0 {name=Menn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -580 0 0 {name=l5 sig_type=std_logic lab=en}
C {lab_pin.sym} -80 -610 0 1 {name=l6 sig_type=std_logic lab=enb}
C {lab_pin.sym} -80 -550 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -580 0 1 {name=l8 sig_type=std_logic lab=vss}
T {minimum} -10 -590 0 0 0.2 0.2 {}
C {capa.sym} 0 -440 0 0 {name=Cenb m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 0 -470 0 1 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} 0 -410 0 1 {name=l10 sig_type=std_logic lab=vss}
T {BETA MULTIPLIER} 400 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -700 0 0 {name=Mbm3 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -700 0 0 {name=l11 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 520 -670 0 1 {name=l12 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 520 -730 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -700 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {lvt keeps pbm well above nbm at ff_cold, so start-up cannot latch pbm to nbm} 590 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -700 0 0 {name=Mbm4 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 880 -700 0 0 {name=l15 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 920 -670 0 1 {name=l16 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 920 -730 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -700 0 1 {name=l18 sig_type=std_logic lab=vdd}
T {matches Mbm3} 990 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -560 0 0 {name=Mbm1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -560 0 0 {name=l19 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 520 -590 0 1 {name=l20 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 520 -530 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -560 0 1 {name=l22 sig_type=std_logic lab=vss}
T {K = 4 against Mbm2} 590 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -560 0 0 {name=Mbm2 L=2 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -560 0 0 {name=l23 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 920 -590 0 1 {name=l24 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 920 -530 0 1 {name=l25 sig_type=std_logic lab=sbm}
C {lab_pin.sym} 920 -560 0 1 {name=l26 sig_type=std_logic lab=vss}
T {4 fingers of Mbm1} 990 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 920 -420 0 0 {name=Rbm L=17.2 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 920 -450 0 1 {name=l27 sig_type=std_logic lab=sbm}
C {lab_pin.sym} 920 -390 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 -420 0 0 {name=l29 sig_type=std_logic lab=vss}
T {17.9k: 5 uA at tt} 1010 -430 0 0 0.2 0.2 {}
C {capa.sym} 1100 -700 0 0 {name=Cpbm m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1100 -730 0 1 {name=l30 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 1100 -670 0 1 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 1200 -700 0 0 {name=Cnbm m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1200 -730 0 1 {name=l32 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1200 -670 0 1 {name=l33 sig_type=std_logic lab=vss}
T {START-UP} 1500 -900 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=Msu L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -700 0 0 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -670 0 1 {name=l35 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 -730 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -700 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {weak pull-up, under 1 uA} 1690 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -580 0 0 {name=Mss L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -580 0 0 {name=l38 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1620 -610 0 1 {name=l39 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 -550 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -580 0 1 {name=l41 sig_type=std_logic lab=vss}
T {pulls st low once nbm conducts} 1690 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -460 0 0 {name=Msd L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -460 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 -490 0 1 {name=l43 sig_type=std_logic lab=st}
C {lab_pin.sym} 1620 -430 0 1 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -460 0 1 {name=l45 sig_type=std_logic lab=vss}
T {holds st low when disabled} 1690 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -700 0 0 {name=Mst L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 -700 0 0 {name=l46 sig_type=std_logic lab=st}
C {lab_pin.sym} 2020 -730 0 1 {name=l47 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 2020 -670 0 1 {name=l48 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 2020 -700 0 1 {name=l49 sig_type=std_logic lab=vss}
T {kicks the loop, off in operation} 2090 -710 0 0 0.2 0.2 {}
T {DISABLE CLAMPS} 1500 -330 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=Mcp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 1620 -230 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -200 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {minimum clamps} 1690 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=Mcn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -200 0 0 {name=l54 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1920 -230 0 1 {name=l55 sig_type=std_logic lab=nbm}
C {lab_pin.sym} 1920 -170 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -200 0 1 {name=l57 sig_type=std_logic lab=vss}
T {as Mcp} 1990 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=Mcg L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 -200 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2220 -230 0 1 {name=l59 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2220 -170 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -200 0 1 {name=l61 sig_type=std_logic lab=vss}
T {as Mcp} 2290 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=Mcr L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 -200 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 2520 -170 0 1 {name=l63 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2520 -230 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -200 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {as Mcp} 2590 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=Ma L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l66 sig_type=std_logic lab=pbm}
C {lab_pin.sym} 520 -270 0 1 {name=l67 sig_type=std_logic lab=iamp}
C {lab_pin.sym} 520 -330 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {5 uA to the pump replica} 590 -310 0 0 0.2 0.2 {}
T {VDD / 6} -200 -100 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=Mdv L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l70 sig_type=std_logic lab=enb}
C {lab_pin.sym} -80 30 0 1 {name=l71 sig_type=std_logic lab=dtop}
C {lab_pin.sym} -80 -30 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 0 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {cuts the divider when disabled} -10 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -80 160 0 0 {name=Rd0 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -80 130 0 1 {name=l74 sig_type=std_logic lab=dtop}
C {lab_pin.sym} -80 190 0 1 {name=l75 sig_type=std_logic lab=d4}
C {lab_pin.sym} -100 160 0 0 {name=l76 sig_type=std_logic lab=vss}
T {24.5k units, 12 uA down the string} 10 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 70 160 0 0 {name=Rd1 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 70 130 0 1 {name=l77 sig_type=std_logic lab=d4}
C {lab_pin.sym} 70 190 0 1 {name=l78 sig_type=std_logic lab=d3}
C {lab_pin.sym} 50 160 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 160 0 0 {name=Rd2 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 130 0 1 {name=l80 sig_type=std_logic lab=d3}
C {lab_pin.sym} 220 190 0 1 {name=l81 sig_type=std_logic lab=d2}
C {lab_pin.sym} 200 160 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 370 160 0 0 {name=Rd3 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 370 130 0 1 {name=l83 sig_type=std_logic lab=d2}
C {lab_pin.sym} 370 190 0 1 {name=l84 sig_type=std_logic lab=d1}
C {lab_pin.sym} 350 160 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 160 0 0 {name=Rd4 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 130 0 1 {name=l86 sig_type=std_logic lab=d1}
C {lab_pin.sym} 520 190 0 1 {name=l87 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 160 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 670 160 0 0 {name=Rd5 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 670 130 0 1 {name=l89 sig_type=std_logic lab=vref}
C {lab_pin.sym} 670 190 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 160 0 0 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 900 160 0 0 {name=Cvref m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 130 0 1 {name=l92 sig_type=std_logic lab=vref}
C {lab_pin.sym} 900 190 0 1 {name=l93 sig_type=std_logic lab=vss}
T {AMPLIFIER} -200 330 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 450 0 0 {name=Mt L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -120 450 0 0 {name=l94 sig_type=std_logic lab=pbm}
C {lab_pin.sym} -80 480 0 1 {name=l95 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 420 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 450 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {5 uA tail} -10 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 570 0 0 {name=Mi1 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 570 0 0 {name=l98 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 600 0 1 {name=l99 sig_type=std_logic lab=oa}
C {lab_pin.sym} 320 540 0 1 {name=l100 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 570 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {pfet pair for an input near 0.3 V} 390 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 570 0 0 {name=Mi2 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l102 sig_type=std_logic lab=vr}
C {lab_pin.sym} 720 600 0 1 {name=l103 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 540 0 1 {name=l104 sig_type=std_logic lab=tail}
C {lab_pin.sym} 720 570 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {matches Mi1} 790 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=Ml1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 700 0 0 {name=l106 sig_type=std_logic lab=oa}
C {lab_pin.sym} 320 670 0 1 {name=l107 sig_type=std_logic lab=oa}
C {lab_pin.sym} 320 730 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l109 sig_type=std_logic lab=vss}
T {L=2 load for gain} 390 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 700 0 0 {name=Ml2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 700 0 0 {name=l110 sig_type=std_logic lab=oa}
C {lab_pin.sym} 720 670 0 1 {name=l111 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 730 0 1 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 700 0 1 {name=l113 sig_type=std_logic lab=vss}
T {matches Ml1} 790 690 0 0 0.2 0.2 {}
C {capa.sym} 900 700 0 0 {name=Cgate m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 900 670 0 1 {name=l114 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 730 0 1 {name=l115 sig_type=std_logic lab=vss}
T {V OVER R} 1200 330 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 570 0 0 {name=Mpass L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 0 {name=l116 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1320 540 0 1 {name=l117 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 600 0 1 {name=l118 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1320 570 0 1 {name=l119 sig_type=std_logic lab=vss}
T {holds vr at vref} 1390 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 720 0 0 {name=Rr0 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 690 0 1 {name=l120 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1320 750 0 1 {name=l121 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1300 720 0 0 {name=l122 sig_type=std_logic lab=vss}
T {4 units: 3.0 uA at tt} 1410 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1470 720 0 0 {name=Rr1 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1470 690 0 1 {name=l123 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1470 750 0 1 {name=l124 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1450 720 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 720 0 0 {name=Rr2 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 690 0 1 {name=l126 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1620 750 0 1 {name=l127 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1600 720 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1770 720 0 0 {name=Rr3 L=23.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1770 690 0 1 {name=l129 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1770 750 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1750 720 0 0 {name=l131 sig_type=std_logic lab=vss}
C {capa.sym} 2000 720 0 0 {name=Cvr m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 2000 690 0 1 {name=l132 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2000 750 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 420 0 0 {name=Mpr L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 420 0 0 {name=l134 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 450 0 1 {name=l135 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1320 390 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 420 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {L=2: outputs sit 0.3 V lower} 1390 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 420 0 0 {name=Mo1 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 420 0 0 {name=l138 sig_type=std_logic lab=pref}
C {lab_pin.sym} 1720 450 0 1 {name=l139 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1720 390 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 420 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {icp, 1:1} 1790 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 420 0 0 {name=Mo2 L=2 W=1.7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 420 0 0 {name=l142 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2120 450 0 1 {name=l143 sig_type=std_logic lab=iring}
C {lab_pin.sym} 2120 390 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 420 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {iring, 0.85 of pref: a smaller fixed share widens the drawn ring's bands, which cover 500 MHz to 1 GHz at ss_hot only so} 2190 410 0 0 0.2 0.2 {}
C {capa.sym} 2400 420 0 0 {name=Cpref m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2400 390 0 1 {name=l146 sig_type=std_logic lab=pref}
C {lab_pin.sym} 2400 450 0 1 {name=l147 sig_type=std_logic lab=vss}
