v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delaystage   starved differential delay stage} -600 -900 0 0 0.4 0.4 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=INA}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=INB}
C {opin.sym} -600 -720 0 0 {name=p3 lab=OUTA}
C {opin.sym} -600 -680 0 0 {name=p4 lab=OUTB}
C {ipin.sym} -600 -640 0 0 {name=p5 lab=VBN}
C {ipin.sym} -600 -600 0 0 {name=p6 lab=VBP}
C {ipin.sym} -600 -560 0 0 {name=p7 lab=BAND0}
C {ipin.sym} -600 -520 0 0 {name=p8 lab=BAND1}
C {ipin.sym} -600 -480 0 0 {name=p9 lab=BAND2}
C {ipin.sym} -600 -440 0 0 {name=p10 lab=BAND3}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p12 lab=VSS}
T {rail A} -40 -820 0 0 0.3 0.3 {}
C {pfet.sym} 0 -700 0 0 {name=NPSA model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=PA}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDD}
T {starving PMOS; 2x min length for flicker, 5 fins carry the NMOS current at VBP} 60 -740 0 0 0.15 0.15 {}
C {pfet.sym} 0 -560 0 0 {name=NPA model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -590 0 1 {name=l5 lab=OUTA}
C {lab_pin.sym} -20 -560 0 0 {name=l6 lab=INA}
C {lab_pin.sym} 20 -530 0 1 {name=l7 lab=PA}
C {lab_pin.sym} 20 -560 0 1 {name=l8 lab=VDD}
T {switch; well above the starved current so the starver sets the edge} 60 -600 0 0 0.15 0.15 {}
C {nfet.sym} 0 -420 0 0 {name=NNA model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -450 0 1 {name=l9 lab=OUTA}
C {lab_pin.sym} -20 -420 0 0 {name=l10 lab=INA}
C {lab_pin.sym} 20 -390 0 1 {name=l11 lab=NA}
C {lab_pin.sym} 20 -420 0 1 {name=l12 lab=VSS}
T {switch; well above the starved current so the starver sets the edge} 60 -460 0 0 0.15 0.15 {}
C {nfet.sym} 0 -280 0 0 {name=NNSA model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 20 -310 0 1 {name=l13 lab=NA}
C {lab_pin.sym} -20 -280 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 20 -250 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l16 lab=VSS}
T {starving NMOS; 2x min length for flicker, 3 fins give about 23 uA at VPRE} 60 -320 0 0 0.15 0.15 {}
C {pfet.sym} 500 -560 0 0 {name=NKPA model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 -590 0 1 {name=l17 lab=OUTA}
C {lab_pin.sym} 480 -560 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 520 -530 0 1 {name=l19 lab=PB}
C {lab_pin.sym} 520 -560 0 1 {name=l20 lab=VDD}
T {keeper fed from rail B's starved node, so it only shares that rail's current} 560 -600 0 0 0.15 0.15 {}
C {nfet.sym} 500 -420 0 0 {name=NKNA model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 -450 0 1 {name=l21 lab=OUTA}
C {lab_pin.sym} 480 -420 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 520 -390 0 1 {name=l23 lab=NB}
C {lab_pin.sym} 520 -420 0 1 {name=l24 lab=VSS}
T {keeper, 1 fin against the 2 and 3 fin switches: weak at every VCTRL} 560 -460 0 0 0.15 0.15 {}
C {capa.sym} 500 -260 0 0 {name=CBA value="\{3.9f*cscale\}"}
C {lab_pin.sym} 500 -290 0 1 {name=l25 lab=OUTA}
C {lab_pin.sym} 500 -230 0 1 {name=l26 lab=VSS}
T {base load: holds band 0 below 0.9 ns at ss} 540 -300 0 0 0.15 0.15 {}
C {nfet.sym} 0 -100 0 0 {name=NSA0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l27 lab=OUTA}
C {lab_pin.sym} -20 -100 0 0 {name=l28 lab=BAND0}
C {lab_pin.sym} 20 -70 0 1 {name=l29 lab=CA0}
C {lab_pin.sym} 20 -100 0 1 {name=l30 lab=VSS}
T {band switch; fins follow the bit weight, so every bit has the same RC} 60 -140 0 0 0.15 0.15 {}
C {capa.sym} 20 60 0 0 {name=CA0 value="\{1.5f*cscale\}"}
C {lab_pin.sym} 20 30 0 1 {name=l31 lab=CA0}
C {lab_pin.sym} 20 90 0 1 {name=l32 lab=VSS}
T {one unit, 1.5 fF} 60 20 0 0 0.15 0.15 {}
C {res.sym} 20 200 0 0 {name=RLA0 value="\{1g*rscale\}"}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=CA0}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=VSS}
T {holds the switched plate for the operating point} 60 160 0 0 0.15 0.15 {}
C {nfet.sym} 160 -100 0 0 {name=NSA1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 180 -130 0 1 {name=l35 lab=OUTA}
C {lab_pin.sym} 140 -100 0 0 {name=l36 lab=BAND1}
C {lab_pin.sym} 180 -70 0 1 {name=l37 lab=CA1}
C {lab_pin.sym} 180 -100 0 1 {name=l38 lab=VSS}
T {2 fins} 220 -140 0 0 0.15 0.15 {}
C {capa.sym} 180 60 0 0 {name=CA1 value="\{3f*cscale\}"}
C {lab_pin.sym} 180 30 0 1 {name=l39 lab=CA1}
C {lab_pin.sym} 180 90 0 1 {name=l40 lab=VSS}
T {2 units} 220 20 0 0 0.15 0.15 {}
C {res.sym} 180 200 0 0 {name=RLA1 value="\{1g*rscale\}"}
C {lab_pin.sym} 180 170 0 1 {name=l41 lab=CA1}
C {lab_pin.sym} 180 230 0 1 {name=l42 lab=VSS}
C {nfet.sym} 320 -100 0 0 {name=NSA2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 340 -130 0 1 {name=l43 lab=OUTA}
C {lab_pin.sym} 300 -100 0 0 {name=l44 lab=BAND2}
C {lab_pin.sym} 340 -70 0 1 {name=l45 lab=CA2}
C {lab_pin.sym} 340 -100 0 1 {name=l46 lab=VSS}
T {4 fins} 380 -140 0 0 0.15 0.15 {}
C {capa.sym} 340 60 0 0 {name=CA2 value="\{6f*cscale\}"}
C {lab_pin.sym} 340 30 0 1 {name=l47 lab=CA2}
C {lab_pin.sym} 340 90 0 1 {name=l48 lab=VSS}
T {4 units} 380 20 0 0 0.15 0.15 {}
C {res.sym} 340 200 0 0 {name=RLA2 value="\{1g*rscale\}"}
C {lab_pin.sym} 340 170 0 1 {name=l49 lab=CA2}
C {lab_pin.sym} 340 230 0 1 {name=l50 lab=VSS}
C {nfet.sym} 480 -100 0 0 {name=NSA3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 500 -130 0 1 {name=l51 lab=OUTA}
C {lab_pin.sym} 460 -100 0 0 {name=l52 lab=BAND3}
C {lab_pin.sym} 500 -70 0 1 {name=l53 lab=CA3}
C {lab_pin.sym} 500 -100 0 1 {name=l54 lab=VSS}
T {8 fins} 540 -140 0 0 0.15 0.15 {}
C {capa.sym} 500 60 0 0 {name=CA3 value="\{12f*cscale\}"}
C {lab_pin.sym} 500 30 0 1 {name=l55 lab=CA3}
C {lab_pin.sym} 500 90 0 1 {name=l56 lab=VSS}
T {8 units} 540 20 0 0 0.15 0.15 {}
C {res.sym} 500 200 0 0 {name=RLA3 value="\{1g*rscale\}"}
C {lab_pin.sym} 500 170 0 1 {name=l57 lab=CA3}
C {lab_pin.sym} 500 230 0 1 {name=l58 lab=VSS}
T {rail B} 1360 -820 0 0 0.3 0.3 {}
C {pfet.sym} 1400 -700 0 0 {name=NPSB model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 1420 -730 0 1 {name=l59 lab=PB}
C {lab_pin.sym} 1380 -700 0 0 {name=l60 lab=VBP}
C {lab_pin.sym} 1420 -670 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 -700 0 1 {name=l62 lab=VDD}
T {starving PMOS; 2x min length for flicker, 5 fins carry the NMOS current at VBP} 1460 -740 0 0 0.15 0.15 {}
C {pfet.sym} 1400 -560 0 0 {name=NPB model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1420 -590 0 1 {name=l63 lab=OUTB}
C {lab_pin.sym} 1380 -560 0 0 {name=l64 lab=INB}
C {lab_pin.sym} 1420 -530 0 1 {name=l65 lab=PB}
C {lab_pin.sym} 1420 -560 0 1 {name=l66 lab=VDD}
T {switch; well above the starved current so the starver sets the edge} 1460 -600 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -420 0 0 {name=NNB model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1420 -450 0 1 {name=l67 lab=OUTB}
C {lab_pin.sym} 1380 -420 0 0 {name=l68 lab=INB}
C {lab_pin.sym} 1420 -390 0 1 {name=l69 lab=NB}
C {lab_pin.sym} 1420 -420 0 1 {name=l70 lab=VSS}
T {switch; well above the starved current so the starver sets the edge} 1460 -460 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -280 0 0 {name=NNSB model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 1420 -310 0 1 {name=l71 lab=NB}
C {lab_pin.sym} 1380 -280 0 0 {name=l72 lab=VBN}
C {lab_pin.sym} 1420 -250 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1420 -280 0 1 {name=l74 lab=VSS}
T {starving NMOS; 2x min length for flicker, 3 fins give about 23 uA at VPRE} 1460 -320 0 0 0.15 0.15 {}
C {pfet.sym} 1900 -560 0 0 {name=NKPB model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 -590 0 1 {name=l75 lab=OUTB}
C {lab_pin.sym} 1880 -560 0 0 {name=l76 lab=OUTA}
C {lab_pin.sym} 1920 -530 0 1 {name=l77 lab=PA}
C {lab_pin.sym} 1920 -560 0 1 {name=l78 lab=VDD}
T {keeper fed from rail A's starved node, so it only shares that rail's current} 1960 -600 0 0 0.15 0.15 {}
C {nfet.sym} 1900 -420 0 0 {name=NKNB model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 -450 0 1 {name=l79 lab=OUTB}
C {lab_pin.sym} 1880 -420 0 0 {name=l80 lab=OUTA}
C {lab_pin.sym} 1920 -390 0 1 {name=l81 lab=NA}
C {lab_pin.sym} 1920 -420 0 1 {name=l82 lab=VSS}
T {keeper, 1 fin against the 2 and 3 fin switches: weak at every VCTRL} 1960 -460 0 0 0.15 0.15 {}
C {capa.sym} 1900 -260 0 0 {name=CBB value="\{3.9f*cscale\}"}
C {lab_pin.sym} 1900 -290 0 1 {name=l83 lab=OUTB}
C {lab_pin.sym} 1900 -230 0 1 {name=l84 lab=VSS}
T {base load: holds band 0 below 0.9 ns at ss} 1940 -300 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -100 0 0 {name=NSB0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 -130 0 1 {name=l85 lab=OUTB}
C {lab_pin.sym} 1380 -100 0 0 {name=l86 lab=BAND0}
C {lab_pin.sym} 1420 -70 0 1 {name=l87 lab=CB0}
C {lab_pin.sym} 1420 -100 0 1 {name=l88 lab=VSS}
T {band switch; fins follow the bit weight, so every bit has the same RC} 1460 -140 0 0 0.15 0.15 {}
C {capa.sym} 1420 60 0 0 {name=CB0 value="\{1.5f*cscale\}"}
C {lab_pin.sym} 1420 30 0 1 {name=l89 lab=CB0}
C {lab_pin.sym} 1420 90 0 1 {name=l90 lab=VSS}
T {one unit, 1.5 fF} 1460 20 0 0 0.15 0.15 {}
C {res.sym} 1420 200 0 0 {name=RLB0 value="\{1g*rscale\}"}
C {lab_pin.sym} 1420 170 0 1 {name=l91 lab=CB0}
C {lab_pin.sym} 1420 230 0 1 {name=l92 lab=VSS}
T {holds the switched plate for the operating point} 1460 160 0 0 0.15 0.15 {}
C {nfet.sym} 1560 -100 0 0 {name=NSB1 model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 -130 0 1 {name=l93 lab=OUTB}
C {lab_pin.sym} 1540 -100 0 0 {name=l94 lab=BAND1}
C {lab_pin.sym} 1580 -70 0 1 {name=l95 lab=CB1}
C {lab_pin.sym} 1580 -100 0 1 {name=l96 lab=VSS}
T {2 fins} 1620 -140 0 0 0.15 0.15 {}
C {capa.sym} 1580 60 0 0 {name=CB1 value="\{3f*cscale\}"}
C {lab_pin.sym} 1580 30 0 1 {name=l97 lab=CB1}
C {lab_pin.sym} 1580 90 0 1 {name=l98 lab=VSS}
T {2 units} 1620 20 0 0 0.15 0.15 {}
C {res.sym} 1580 200 0 0 {name=RLB1 value="\{1g*rscale\}"}
C {lab_pin.sym} 1580 170 0 1 {name=l99 lab=CB1}
C {lab_pin.sym} 1580 230 0 1 {name=l100 lab=VSS}
C {nfet.sym} 1720 -100 0 0 {name=NSB2 model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1740 -130 0 1 {name=l101 lab=OUTB}
C {lab_pin.sym} 1700 -100 0 0 {name=l102 lab=BAND2}
C {lab_pin.sym} 1740 -70 0 1 {name=l103 lab=CB2}
C {lab_pin.sym} 1740 -100 0 1 {name=l104 lab=VSS}
T {4 fins} 1780 -140 0 0 0.15 0.15 {}
C {capa.sym} 1740 60 0 0 {name=CB2 value="\{6f*cscale\}"}
C {lab_pin.sym} 1740 30 0 1 {name=l105 lab=CB2}
C {lab_pin.sym} 1740 90 0 1 {name=l106 lab=VSS}
T {4 units} 1780 20 0 0 0.15 0.15 {}
C {res.sym} 1740 200 0 0 {name=RLB2 value="\{1g*rscale\}"}
C {lab_pin.sym} 1740 170 0 1 {name=l107 lab=CB2}
C {lab_pin.sym} 1740 230 0 1 {name=l108 lab=VSS}
C {nfet.sym} 1880 -100 0 0 {name=NSB3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1900 -130 0 1 {name=l109 lab=OUTB}
C {lab_pin.sym} 1860 -100 0 0 {name=l110 lab=BAND3}
C {lab_pin.sym} 1900 -70 0 1 {name=l111 lab=CB3}
C {lab_pin.sym} 1900 -100 0 1 {name=l112 lab=VSS}
T {8 fins} 1940 -140 0 0 0.15 0.15 {}
C {capa.sym} 1900 60 0 0 {name=CB3 value="\{12f*cscale\}"}
C {lab_pin.sym} 1900 30 0 1 {name=l113 lab=CB3}
C {lab_pin.sym} 1900 90 0 1 {name=l114 lab=VSS}
T {8 units} 1940 20 0 0 0.15 0.15 {}
C {res.sym} 1900 200 0 0 {name=RLB3 value="\{1g*rscale\}"}
C {lab_pin.sym} 1900 170 0 1 {name=l115 lab=CB3}
C {lab_pin.sym} 1900 230 0 1 {name=l116 lab=VSS}
C {capa.sym} 0 420 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 390 0 1 {name=l117 lab=PA}
C {lab_pin.sym} 0 450 0 1 {name=l118 lab=VSS}
C {capa.sym} 120 420 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 120 390 0 1 {name=l119 lab=NA}
C {lab_pin.sym} 120 450 0 1 {name=l120 lab=VSS}
C {capa.sym} 240 420 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 240 390 0 1 {name=l121 lab=PB}
C {lab_pin.sym} 240 450 0 1 {name=l122 lab=VSS}
C {capa.sym} 360 420 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 360 390 0 1 {name=l123 lab=NB}
C {lab_pin.sym} 360 450 0 1 {name=l124 lab=VSS}
C {capa.sym} 480 420 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 480 390 0 1 {name=l125 lab=CA0}
C {lab_pin.sym} 480 450 0 1 {name=l126 lab=VSS}
C {capa.sym} 600 420 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 390 0 1 {name=l127 lab=CA1}
C {lab_pin.sym} 600 450 0 1 {name=l128 lab=VSS}
C {capa.sym} 720 420 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 720 390 0 1 {name=l129 lab=CA2}
C {lab_pin.sym} 720 450 0 1 {name=l130 lab=VSS}
C {capa.sym} 840 420 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 390 0 1 {name=l131 lab=CA3}
C {lab_pin.sym} 840 450 0 1 {name=l132 lab=VSS}
C {capa.sym} 960 420 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 960 390 0 1 {name=l133 lab=CB0}
C {lab_pin.sym} 960 450 0 1 {name=l134 lab=VSS}
C {capa.sym} 1080 420 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1080 390 0 1 {name=l135 lab=CB1}
C {lab_pin.sym} 1080 450 0 1 {name=l136 lab=VSS}
C {capa.sym} 1200 420 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 390 0 1 {name=l137 lab=CB2}
C {lab_pin.sym} 1200 450 0 1 {name=l138 lab=VSS}
C {capa.sym} 1320 420 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1320 390 0 1 {name=l139 lab=CB3}
C {lab_pin.sym} 1320 450 0 1 {name=l140 lab=VSS}
T {wire load, 0.15 fF on each local net} 0 340 0 0 0.15 0.15 {}
