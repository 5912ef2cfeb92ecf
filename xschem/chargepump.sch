v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chargepump   current-steering charge pump, replica-matched} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=DNB}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=VCTRL}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=VSS}
C {nfet.sym} 0 0 0 0 {name=NEN model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=NREF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {super-low Vt switch, sits above the diode} 90 -45 0 0 0.15 0.15 {}
C {nfet.sym} 520 0 0 0 {name=NB model=nmos_rvt l=60n nfin=3}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VSS}
T {reference diode, one sink unit} 610 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1040 0 0 0 {name=ND1 model=nmos_rvt l=60n nfin=3}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {sink unit, split for mismatch} 1130 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1560 0 0 0 {name=ND2 model=nmos_rvt l=60n nfin=3}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VSS}
T {sink unit, split for mismatch} 1650 -45 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=NDR model=nmos_rvt l=60n nfin=3}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=REPL}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {replica of one sink unit} 90 155 0 0 0.15 0.15 {}
C {pfet.sym} 520 200 0 0 {name=NU1 model=pmos_rvt l=60n nfin=4}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=SP}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 540 230 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=VDD}
T {source unit, split for mismatch} 610 155 0 0 0.15 0.15 {}
C {pfet.sym} 1040 200 0 0 {name=NU2 model=pmos_rvt l=60n nfin=4}
C {lab_pin.sym} 1060 170 0 1 {name=l25 lab=SP}
C {lab_pin.sym} 1020 200 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 1060 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l28 lab=VDD}
T {source unit, split for mismatch} 1130 155 0 0 0.15 0.15 {}
C {pfet.sym} 1560 200 0 0 {name=NUR model=pmos_rvt l=60n nfin=4}
C {lab_pin.sym} 1580 170 0 1 {name=l29 lab=REPL}
C {lab_pin.sym} 1540 200 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 1580 230 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1580 200 0 1 {name=l32 lab=VDD}
T {replica of one source unit} 1650 155 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NOFF model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=VBP}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {parks the sources off while EN is low} 90 355 0 0 0.15 0.15 {}
C {pfet.sym} 520 400 0 0 {name=NSU model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=VCTRL}
C {lab_pin.sym} 500 400 0 0 {name=l38 lab=UPB}
C {lab_pin.sym} 540 430 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 540 400 0 1 {name=l40 lab=VDD}
T {steers the source into VCTRL} 610 355 0 0 0.15 0.15 {}
C {pfet.sym} 1040 400 0 0 {name=NSUD model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 1060 370 0 1 {name=l41 lab=DUMMY}
C {lab_pin.sym} 1020 400 0 0 {name=l42 lab=UP}
C {lab_pin.sym} 1060 430 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 1060 400 0 1 {name=l44 lab=VDD}
T {steers the source into the dummy} 1130 355 0 0 0.15 0.15 {}
C {nfet.sym} 1560 400 0 0 {name=NSD model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 370 0 1 {name=l45 lab=VCTRL}
C {lab_pin.sym} 1540 400 0 0 {name=l46 lab=DN}
C {lab_pin.sym} 1580 430 0 1 {name=l47 lab=SN}
C {lab_pin.sym} 1580 400 0 1 {name=l48 lab=VSS}
T {steers the sink from VCTRL} 1650 355 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NSDD model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=DUMMY}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=DNB}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=SN}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VSS}
T {steers the sink from the dummy} 90 555 0 0 0.15 0.15 {}
C {nfet.sym} 520 600 0 0 {name=NBT model=nmos_rvt l=60n nfin=3}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=BT}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=VSS}
T {buffer tail, one sink unit} 610 555 0 0 0.15 0.15 {}
C {nfet.sym} 1040 600 0 0 {name=NBI model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1060 570 0 1 {name=l57 lab=BM}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=VCTRL}
C {lab_pin.sym} 1060 630 0 1 {name=l59 lab=BT}
C {lab_pin.sym} 1060 600 0 1 {name=l60 lab=VSS}
T {super-low Vt, input reaches 0.2 V} 1130 555 0 0 0.15 0.15 {}
C {nfet.sym} 1560 600 0 0 {name=NBO model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 570 0 1 {name=l61 lab=DUMMY}
C {lab_pin.sym} 1540 600 0 0 {name=l62 lab=DUMMY}
C {lab_pin.sym} 1580 630 0 1 {name=l63 lab=BT}
C {lab_pin.sym} 1580 600 0 1 {name=l64 lab=VSS}
T {super-low Vt, unity-gain feedback} 1650 555 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=NBM model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=BM}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=BM}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VDD}
T {mirror load} 90 755 0 0 0.15 0.15 {}
C {pfet.sym} 520 800 0 0 {name=NBL model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 770 0 1 {name=l69 lab=DUMMY}
C {lab_pin.sym} 500 800 0 0 {name=l70 lab=BM}
C {lab_pin.sym} 540 830 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 540 800 0 1 {name=l72 lab=VDD}
T {mirror load, drives the dummy} 610 755 0 0 0.15 0.15 {}
C {nfet.sym} 1040 800 0 0 {name=NRT model=nmos_rvt l=60n nfin=3}
C {lab_pin.sym} 1060 770 0 1 {name=l73 lab=RT}
C {lab_pin.sym} 1020 800 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 1060 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1060 800 0 1 {name=l76 lab=VSS}
T {replica amplifier tail} 1130 755 0 0 0.15 0.15 {}
C {nfet.sym} 1560 800 0 0 {name=NRI model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1580 770 0 1 {name=l77 lab=RM}
C {lab_pin.sym} 1540 800 0 0 {name=l78 lab=REPL}
C {lab_pin.sym} 1580 830 0 1 {name=l79 lab=RT}
C {lab_pin.sym} 1580 800 0 1 {name=l80 lab=VSS}
T {replica node input} 1650 755 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=NRV model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=VBP}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=VCTRL}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=RT}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VSS}
T {VCTRL reference input} 90 955 0 0 0.15 0.15 {}
C {pfet.sym} 520 1000 0 0 {name=NRM model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 540 970 0 1 {name=l85 lab=RM}
C {lab_pin.sym} 500 1000 0 0 {name=l86 lab=RM}
C {lab_pin.sym} 540 1030 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 540 1000 0 1 {name=l88 lab=VDD}
T {mirror load} 610 955 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1000 0 0 {name=NRL model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 1060 970 0 1 {name=l89 lab=VBP}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 lab=RM}
C {lab_pin.sym} 1060 1030 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 lab=VDD}
T {mirror load, drives VBP} 1130 955 0 0 0.15 0.15 {}
C {res.sym} 0 1300 0 0 {name=RREF value="\{56k*rscale\}"}
C {lab_pin.sym} 0 1270 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 0 1330 0 1 {name=l94 lab=NREF}
T {sets 5 uA a unit, Icp is two units} 40 1255 0 0 0.15 0.15 {}
C {capa.sym} 520 1300 0 0 {name=CVBP value="\{500f*cscale\}"}
C {lab_pin.sym} 520 1270 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 520 1330 0 1 {name=l96 lab=VBP}
T {dominant pole of the replica loop} 560 1255 0 0 0.15 0.15 {}
C {capa.sym} 1040 1300 0 0 {name=CDUM value="\{100f*cscale\}"}
C {lab_pin.sym} 1040 1270 0 1 {name=l97 lab=DUMMY}
C {lab_pin.sym} 1040 1330 0 1 {name=l98 lab=VSS}
T {holds the dummy through a pump pulse} 1080 1255 0 0 0.15 0.15 {}
C {capa.sym} 0 1600 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1570 0 1 {name=l99 lab=NREF}
C {lab_pin.sym} 0 1630 0 1 {name=l100 lab=VSS}
C {capa.sym} 200 1600 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 1570 0 1 {name=l101 lab=VBN}
C {lab_pin.sym} 200 1630 0 1 {name=l102 lab=VSS}
C {capa.sym} 400 1600 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1570 0 1 {name=l103 lab=VBP}
C {lab_pin.sym} 400 1630 0 1 {name=l104 lab=VSS}
C {capa.sym} 600 1600 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1570 0 1 {name=l105 lab=SP}
C {lab_pin.sym} 600 1630 0 1 {name=l106 lab=VSS}
C {capa.sym} 800 1600 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 1570 0 1 {name=l107 lab=SN}
C {lab_pin.sym} 800 1630 0 1 {name=l108 lab=VSS}
C {capa.sym} 1000 1600 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 1570 0 1 {name=l109 lab=DUMMY}
C {lab_pin.sym} 1000 1630 0 1 {name=l110 lab=VSS}
C {capa.sym} 1200 1600 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1570 0 1 {name=l111 lab=REPL}
C {lab_pin.sym} 1200 1630 0 1 {name=l112 lab=VSS}
C {capa.sym} 1400 1600 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 1570 0 1 {name=l113 lab=BT}
C {lab_pin.sym} 1400 1630 0 1 {name=l114 lab=VSS}
C {capa.sym} 0 1740 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1710 0 1 {name=l115 lab=BM}
C {lab_pin.sym} 0 1770 0 1 {name=l116 lab=VSS}
C {capa.sym} 200 1740 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 1710 0 1 {name=l117 lab=RT}
C {lab_pin.sym} 200 1770 0 1 {name=l118 lab=VSS}
C {capa.sym} 400 1740 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1710 0 1 {name=l119 lab=RM}
C {lab_pin.sym} 400 1770 0 1 {name=l120 lab=VSS}
T {wire load 0.15 fF times wire on every local net} -400 1540 0 0 0.15 0.15 {}
