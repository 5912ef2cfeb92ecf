v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delaystage   starved differential delay stage} -600 -900 0 0 0.4 0.4 {}
T {Sizes are quoted for one unit; every device is drawn as 42 one-fin instances for each fin of its unit.} -600 -860 0 0 0.2 0.2 {}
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
T {shared starving devices} -40 -1000 0 0 0.3 0.3 {}
C {pfet.sym} 0 -900 0 0 {name=NPS[125:0] model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 -930 0 1 {name=l1 lab=P}
C {lab_pin.sym} -20 -900 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -870 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -900 0 1 {name=l4 lab=VDD}
T {one starving PMOS for both rails, so rise- and fall-launched edges pass the same device; 3 fins a unit run 0.55 V from VDD at VPRE, 2x min length for flicker} 60 -940 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -900 0 0 {name=NNS[83:0] model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1420 -930 0 1 {name=l5 lab=N}
C {lab_pin.sym} 1380 -900 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 1420 -870 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 1420 -900 0 1 {name=l8 lab=VSS}
T {one starving NMOS for both rails; 2 fins a unit give about 45 uA a unit at VPRE with gm/I of 2.5, 2x min length for flicker} 1460 -940 0 0 0.15 0.15 {}
T {rail A} -40 -820 0 0 0.3 0.3 {}
C {pfet.sym} 0 -700 0 0 {name=NPA[251:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -730 0 1 {name=l9 lab=OUTA}
C {lab_pin.sym} -20 -700 0 0 {name=l10 lab=INA}
C {lab_pin.sym} 20 -670 0 1 {name=l11 lab=P}
C {lab_pin.sym} 20 -700 0 1 {name=l12 lab=VDD}
T {switch, 6 fins a unit: drops about 0.1 V at the starved current, so the starver sets the edge} 60 -740 0 0 0.15 0.15 {}
C {nfet.sym} 0 -560 0 0 {name=NNA[167:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -590 0 1 {name=l13 lab=OUTA}
C {lab_pin.sym} -20 -560 0 0 {name=l14 lab=INA}
C {lab_pin.sym} 20 -530 0 1 {name=l15 lab=N}
C {lab_pin.sym} 20 -560 0 1 {name=l16 lab=VSS}
T {switch, 4 fins a unit: drops about 0.1 V at the starved current} 60 -600 0 0 0.15 0.15 {}
C {pfet.sym} 500 -700 0 0 {name=NKPA[251:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 -730 0 1 {name=l17 lab=OUTA}
C {lab_pin.sym} 480 -700 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 520 -670 0 1 {name=l19 lab=P}
C {lab_pin.sym} 520 -700 0 1 {name=l20 lab=VDD}
T {keeper, 6 fins a unit as strong as the switch: regenerates each edge, and on the shared node it draws only the starved current} 560 -740 0 0 0.15 0.15 {}
C {nfet.sym} 500 -560 0 0 {name=NKNA[251:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 520 -590 0 1 {name=l21 lab=OUTA}
C {lab_pin.sym} 480 -560 0 0 {name=l22 lab=OUTB}
C {lab_pin.sym} 520 -530 0 1 {name=l23 lab=N}
C {lab_pin.sym} 520 -560 0 1 {name=l24 lab=VSS}
T {keeper, 6 fins a unit against the 4-fin switch: regenerates each edge} 560 -600 0 0 0.15 0.15 {}
C {capa.sym} 500 -380 0 0 {name=CBA value="\{172.0f*cscale\}"}
C {lab_pin.sym} 500 -410 0 1 {name=l25 lab=OUTA}
C {lab_pin.sym} 500 -350 0 1 {name=l26 lab=VSS}
T {base load: band 0 crosses the line in 0.95 ns at VPRE at ss, so the search keeps a band below T there} 540 -420 0 0 0.15 0.15 {}
C {capa.sym} 0 -200 0 0 {name=CA0 value="\{69.4f*cscale\}"}
C {lab_pin.sym} 0 -230 0 1 {name=l27 lab=OUTA}
C {lab_pin.sym} 0 -170 0 1 {name=l28 lab=XA0}
T {top plate on the rail, bottom plate switched to VSS; the weights grow a little faster than binary and are sized so that band 15 crosses the line in 1.39 ns at VPRE at ff, past the 1.333 ns of 0.75 GHz; no band steps more than about 15 % over the one below at ff, and band 15 spans 3.7 to 4.6 times band 0} 40 -240 0 0 0.15 0.15 {}
C {nfet.sym} 0 -40 0 0 {name=NSA0[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -70 0 1 {name=l29 lab=XA0}
C {lab_pin.sym} -20 -40 0 0 {name=l30 lab=BAND0}
C {lab_pin.sym} 20 -10 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l32 lab=VSS}
T {bottom-plate switch, rvt: an slvt switch leaks enough at 125 C to pull an open plate off its rail; one fin a unit for 1.5 to 1.7 fF, so every bit has about the same RC} 60 -80 0 0 0.15 0.15 {}
C {res.sym} 0 120 0 0 {name=RLA0 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 0 90 0 1 {name=l33 lab=XA0}
C {lab_pin.sym} 0 150 0 1 {name=l34 lab=OUTA}
T {476 kOhm, 20 MOhm a unit, across the capacitor holds an open plate at its rail against the switch leakage, so the first edge after a rest does not drive the plate below VSS} 40 80 0 0 0.15 0.15 {}
C {capa.sym} 160 -200 0 0 {name=CA1 value="\{149.4f*cscale\}"}
C {lab_pin.sym} 160 -230 0 1 {name=l35 lab=OUTA}
C {lab_pin.sym} 160 -170 0 1 {name=l36 lab=XA1}
T {bit 1} 200 -240 0 0 0.15 0.15 {}
C {nfet.sym} 160 -40 0 0 {name=NSA1[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 180 -70 0 1 {name=l37 lab=XA1}
C {lab_pin.sym} 140 -40 0 0 {name=l38 lab=BAND1}
C {lab_pin.sym} 180 -10 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 180 -40 0 1 {name=l40 lab=VSS}
T {2 fins a unit} 220 -80 0 0 0.15 0.15 {}
C {res.sym} 160 120 0 0 {name=RLA1 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 160 90 0 1 {name=l41 lab=XA1}
C {lab_pin.sym} 160 150 0 1 {name=l42 lab=OUTA}
C {capa.sym} 320 -200 0 0 {name=CA2 value="\{322.5f*cscale\}"}
C {lab_pin.sym} 320 -230 0 1 {name=l43 lab=OUTA}
C {lab_pin.sym} 320 -170 0 1 {name=l44 lab=XA2}
T {bit 2} 360 -240 0 0 0.15 0.15 {}
C {nfet.sym} 320 -40 0 0 {name=NSA2[209:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 340 -70 0 1 {name=l45 lab=XA2}
C {lab_pin.sym} 300 -40 0 0 {name=l46 lab=BAND2}
C {lab_pin.sym} 340 -10 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 340 -40 0 1 {name=l48 lab=VSS}
T {5 fins a unit} 380 -80 0 0 0.15 0.15 {}
C {res.sym} 320 120 0 0 {name=RLA2 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 320 90 0 1 {name=l49 lab=XA2}
C {lab_pin.sym} 320 150 0 1 {name=l50 lab=OUTA}
C {capa.sym} 480 -200 0 0 {name=CA3 value="\{695.0f*cscale\}"}
C {lab_pin.sym} 480 -230 0 1 {name=l51 lab=OUTA}
C {lab_pin.sym} 480 -170 0 1 {name=l52 lab=XA3}
T {bit 3} 520 -240 0 0 0.15 0.15 {}
C {nfet.sym} 480 -40 0 0 {name=NSA3[461:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 500 -70 0 1 {name=l53 lab=XA3}
C {lab_pin.sym} 460 -40 0 0 {name=l54 lab=BAND3}
C {lab_pin.sym} 500 -10 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 500 -40 0 1 {name=l56 lab=VSS}
T {11 fins a unit} 540 -80 0 0 0.15 0.15 {}
C {res.sym} 480 120 0 0 {name=RLA3 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 480 90 0 1 {name=l57 lab=XA3}
C {lab_pin.sym} 480 150 0 1 {name=l58 lab=OUTA}
T {rail B} 1360 -820 0 0 0.3 0.3 {}
C {pfet.sym} 1400 -700 0 0 {name=NPB[251:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 -730 0 1 {name=l59 lab=OUTB}
C {lab_pin.sym} 1380 -700 0 0 {name=l60 lab=INB}
C {lab_pin.sym} 1420 -670 0 1 {name=l61 lab=P}
C {lab_pin.sym} 1420 -700 0 1 {name=l62 lab=VDD}
T {switch, 6 fins a unit: drops about 0.1 V at the starved current, so the starver sets the edge} 1460 -740 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -560 0 0 {name=NNB[167:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1420 -590 0 1 {name=l63 lab=OUTB}
C {lab_pin.sym} 1380 -560 0 0 {name=l64 lab=INB}
C {lab_pin.sym} 1420 -530 0 1 {name=l65 lab=N}
C {lab_pin.sym} 1420 -560 0 1 {name=l66 lab=VSS}
T {switch, 4 fins a unit: drops about 0.1 V at the starved current} 1460 -600 0 0 0.15 0.15 {}
C {pfet.sym} 1900 -700 0 0 {name=NKPB[251:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 -730 0 1 {name=l67 lab=OUTB}
C {lab_pin.sym} 1880 -700 0 0 {name=l68 lab=OUTA}
C {lab_pin.sym} 1920 -670 0 1 {name=l69 lab=P}
C {lab_pin.sym} 1920 -700 0 1 {name=l70 lab=VDD}
T {keeper, 6 fins a unit as strong as the switch: regenerates each edge, and on the shared node it draws only the starved current} 1960 -740 0 0 0.15 0.15 {}
C {nfet.sym} 1900 -560 0 0 {name=NKNB[251:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1920 -590 0 1 {name=l71 lab=OUTB}
C {lab_pin.sym} 1880 -560 0 0 {name=l72 lab=OUTA}
C {lab_pin.sym} 1920 -530 0 1 {name=l73 lab=N}
C {lab_pin.sym} 1920 -560 0 1 {name=l74 lab=VSS}
T {keeper, 6 fins a unit against the 4-fin switch: regenerates each edge} 1960 -600 0 0 0.15 0.15 {}
C {capa.sym} 1900 -380 0 0 {name=CBB value="\{172.0f*cscale\}"}
C {lab_pin.sym} 1900 -410 0 1 {name=l75 lab=OUTB}
C {lab_pin.sym} 1900 -350 0 1 {name=l76 lab=VSS}
T {base load: band 0 crosses the line in 0.95 ns at VPRE at ss, so the search keeps a band below T there} 1940 -420 0 0 0.15 0.15 {}
C {capa.sym} 1400 -200 0 0 {name=CB0 value="\{69.4f*cscale\}"}
C {lab_pin.sym} 1400 -230 0 1 {name=l77 lab=OUTB}
C {lab_pin.sym} 1400 -170 0 1 {name=l78 lab=XB0}
T {top plate on the rail, bottom plate switched to VSS; the weights grow a little faster than binary and are sized so that band 15 crosses the line in 1.39 ns at VPRE at ff, past the 1.333 ns of 0.75 GHz; no band steps more than about 15 % over the one below at ff, and band 15 spans 3.7 to 4.6 times band 0} 1440 -240 0 0 0.15 0.15 {}
C {nfet.sym} 1400 -40 0 0 {name=NSB0[41:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1420 -70 0 1 {name=l79 lab=XB0}
C {lab_pin.sym} 1380 -40 0 0 {name=l80 lab=BAND0}
C {lab_pin.sym} 1420 -10 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 1420 -40 0 1 {name=l82 lab=VSS}
T {bottom-plate switch, rvt: an slvt switch leaks enough at 125 C to pull an open plate off its rail; one fin a unit for 1.5 to 1.7 fF, so every bit has about the same RC} 1460 -80 0 0 0.15 0.15 {}
C {res.sym} 1400 120 0 0 {name=RLB0 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 1400 90 0 1 {name=l83 lab=XB0}
C {lab_pin.sym} 1400 150 0 1 {name=l84 lab=OUTB}
T {476 kOhm, 20 MOhm a unit, across the capacitor holds an open plate at its rail against the switch leakage, so the first edge after a rest does not drive the plate below VSS} 1440 80 0 0 0.15 0.15 {}
C {capa.sym} 1560 -200 0 0 {name=CB1 value="\{149.4f*cscale\}"}
C {lab_pin.sym} 1560 -230 0 1 {name=l85 lab=OUTB}
C {lab_pin.sym} 1560 -170 0 1 {name=l86 lab=XB1}
T {bit 1} 1600 -240 0 0 0.15 0.15 {}
C {nfet.sym} 1560 -40 0 0 {name=NSB1[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 -70 0 1 {name=l87 lab=XB1}
C {lab_pin.sym} 1540 -40 0 0 {name=l88 lab=BAND1}
C {lab_pin.sym} 1580 -10 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1580 -40 0 1 {name=l90 lab=VSS}
T {2 fins a unit} 1620 -80 0 0 0.15 0.15 {}
C {res.sym} 1560 120 0 0 {name=RLB1 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 1560 90 0 1 {name=l91 lab=XB1}
C {lab_pin.sym} 1560 150 0 1 {name=l92 lab=OUTB}
C {capa.sym} 1720 -200 0 0 {name=CB2 value="\{322.5f*cscale\}"}
C {lab_pin.sym} 1720 -230 0 1 {name=l93 lab=OUTB}
C {lab_pin.sym} 1720 -170 0 1 {name=l94 lab=XB2}
T {bit 2} 1760 -240 0 0 0.15 0.15 {}
C {nfet.sym} 1720 -40 0 0 {name=NSB2[209:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1740 -70 0 1 {name=l95 lab=XB2}
C {lab_pin.sym} 1700 -40 0 0 {name=l96 lab=BAND2}
C {lab_pin.sym} 1740 -10 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 1740 -40 0 1 {name=l98 lab=VSS}
T {5 fins a unit} 1780 -80 0 0 0.15 0.15 {}
C {res.sym} 1720 120 0 0 {name=RLB2 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 1720 90 0 1 {name=l99 lab=XB2}
C {lab_pin.sym} 1720 150 0 1 {name=l100 lab=OUTB}
C {capa.sym} 1880 -200 0 0 {name=CB3 value="\{695.0f*cscale\}"}
C {lab_pin.sym} 1880 -230 0 1 {name=l101 lab=OUTB}
C {lab_pin.sym} 1880 -170 0 1 {name=l102 lab=XB3}
T {bit 3} 1920 -240 0 0 0.15 0.15 {}
C {nfet.sym} 1880 -40 0 0 {name=NSB3[461:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1900 -70 0 1 {name=l103 lab=XB3}
C {lab_pin.sym} 1860 -40 0 0 {name=l104 lab=BAND3}
C {lab_pin.sym} 1900 -10 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 1900 -40 0 1 {name=l106 lab=VSS}
T {11 fins a unit} 1940 -80 0 0 0.15 0.15 {}
C {res.sym} 1880 120 0 0 {name=RLB3 value="\{476.2k*rscale\}"}
C {lab_pin.sym} 1880 90 0 1 {name=l107 lab=XB3}
C {lab_pin.sym} 1880 150 0 1 {name=l108 lab=OUTB}
T {wire load, 0.15 fF on each local net} 0 240 0 0 0.15 0.15 {}
C {capa.sym} 0 300 0 0 {name=CWP value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 270 0 1 {name=l109 lab=P}
C {lab_pin.sym} 0 330 0 1 {name=l110 lab=VSS}
C {capa.sym} 120 300 0 0 {name=CWN value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 120 270 0 1 {name=l111 lab=N}
C {lab_pin.sym} 120 330 0 1 {name=l112 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CWXA0 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 240 270 0 1 {name=l113 lab=XA0}
C {lab_pin.sym} 240 330 0 1 {name=l114 lab=VSS}
C {capa.sym} 360 300 0 0 {name=CWXA1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 360 270 0 1 {name=l115 lab=XA1}
C {lab_pin.sym} 360 330 0 1 {name=l116 lab=VSS}
C {capa.sym} 480 300 0 0 {name=CWXA2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 480 270 0 1 {name=l117 lab=XA2}
C {lab_pin.sym} 480 330 0 1 {name=l118 lab=VSS}
C {capa.sym} 600 300 0 0 {name=CWXA3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 270 0 1 {name=l119 lab=XA3}
C {lab_pin.sym} 600 330 0 1 {name=l120 lab=VSS}
C {capa.sym} 720 300 0 0 {name=CWXB0 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 720 270 0 1 {name=l121 lab=XB0}
C {lab_pin.sym} 720 330 0 1 {name=l122 lab=VSS}
C {capa.sym} 840 300 0 0 {name=CWXB1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 270 0 1 {name=l123 lab=XB1}
C {lab_pin.sym} 840 330 0 1 {name=l124 lab=VSS}
C {capa.sym} 960 300 0 0 {name=CWXB2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 960 270 0 1 {name=l125 lab=XB2}
C {lab_pin.sym} 960 330 0 1 {name=l126 lab=VSS}
C {capa.sym} 1080 300 0 0 {name=CWXB3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1080 270 0 1 {name=l127 lab=XB3}
C {lab_pin.sym} 1080 330 0 1 {name=l128 lab=VSS}
T {bias neutralizers} -40 -1300 0 0 0.3 0.3 {}
C {capa.sym} 0 -1200 0 0 {name=CNP value="\{5f*cscale\}"}
C {lab_pin.sym} 0 -1230 0 1 {name=l901 lab=VBP}
C {lab_pin.sym} 0 -1170 0 1 {name=l902 lab=N}
T {5 fF from VBP to N: N rises as P falls, so it returns the charge that each edge's step on P takes from VBP through the starving PMOS's overlap; an off device in its place left internal nodes with no DC path at -40 C} 40 -1240 0 0 0.15 0.15 {}
C {capa.sym} 1400 -1200 0 0 {name=CNN value="\{5f*cscale\}"}
C {lab_pin.sym} 1400 -1230 0 1 {name=l905 lab=VBN}
C {lab_pin.sym} 1400 -1170 0 1 {name=l906 lab=P}
T {the same from VBN to P} 1440 -1240 0 0 0.15 0.15 {}
