v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chargepump   current-steering charge pump} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=UP}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=UPB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=DN}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=DNB}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=EN}
C {iopin.sym} -400 -160 0 0 {name=p6 lab=ICP}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VCTRL}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VSS}
T {current sources, mirrored from ICP} -40 120 0 0 0.3 0.3 {}
C {pfet.sym} 0 200 0 0 {name=NPD model=pmos_slvt l=40n nfin=8}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=ICP}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ICP}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
T {8 fins against 4 in the source: the pump carries half the ICP copy} 60 155 0 0 0.15 0.15 {}
C {pfet.sym} 520 200 0 0 {name=NPEN model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 540 170 0 1 {name=l5 lab=ICP}
C {lab_pin.sym} 500 200 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 540 230 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 540 200 0 1 {name=l8 lab=VDD}
T {EN low lifts ICP to VDD, which stops the sources and both amplifiers} 580 155 0 0 0.15 0.15 {}
C {pfet.sym} 1040 200 0 0 {name=NPS model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1060 170 0 1 {name=l9 lab=SP}
C {lab_pin.sym} 1020 200 0 0 {name=l10 lab=ICP}
C {lab_pin.sym} 1060 230 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l12 lab=VDD}
T {source, 2x minimum length for output resistance} 1100 155 0 0 0.15 0.15 {}
C {nfet.sym} 1560 200 0 0 {name=NNS model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1580 170 0 1 {name=l13 lab=SN}
C {lab_pin.sym} 1540 200 0 0 {name=l14 lab=NBIAS}
C {lab_pin.sym} 1580 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l16 lab=VSS}
T {sink, set by the replica loop} 1620 155 0 0 0.15 0.15 {}
T {steering switches} -40 480 0 0 0.3 0.3 {}
C {pfet.sym} 0 560 0 0 {name=NPSU model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 530 0 1 {name=l17 lab=VCTRL}
C {lab_pin.sym} -20 560 0 0 {name=l18 lab=UPB}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=SP}
C {lab_pin.sym} 20 560 0 1 {name=l20 lab=VDD}
T {2 fins, a light load on UPB; the replica copies its drop} 60 515 0 0 0.15 0.15 {}
C {pfet.sym} 520 560 0 0 {name=NPSUD model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 530 0 1 {name=l21 lab=DUMMY}
C {lab_pin.sym} 500 560 0 0 {name=l22 lab=UP}
C {lab_pin.sym} 540 590 0 1 {name=l23 lab=SP}
C {lab_pin.sym} 540 560 0 1 {name=l24 lab=VDD}
T {as the VCTRL switch} 580 515 0 0 0.15 0.15 {}
C {nfet.sym} 1040 560 0 0 {name=NNSD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 530 0 1 {name=l25 lab=VCTRL}
C {lab_pin.sym} 1020 560 0 0 {name=l26 lab=DN}
C {lab_pin.sym} 1060 590 0 1 {name=l27 lab=SN}
C {lab_pin.sym} 1060 560 0 1 {name=l28 lab=VSS}
T {2 fins, as on the up side} 1100 515 0 0 0.15 0.15 {}
C {nfet.sym} 1560 560 0 0 {name=NNSDD model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1580 530 0 1 {name=l29 lab=DUMMY}
C {lab_pin.sym} 1540 560 0 0 {name=l30 lab=DNB}
C {lab_pin.sym} 1580 590 0 1 {name=l31 lab=SN}
C {lab_pin.sym} 1580 560 0 1 {name=l32 lab=VSS}
T {as the VCTRL switch} 1620 515 0 0 0.15 0.15 {}
T {unity-gain buffer: holds DUMMY at VCTRL} -40 840 0 0 0.3 0.3 {}
C {pfet.sym} 0 920 0 0 {name=NPBT model=pmos_slvt l=40n nfin=6}
C {lab_pin.sym} 20 890 0 1 {name=l33 lab=BT}
C {lab_pin.sym} -20 920 0 0 {name=l34 lab=ICP}
C {lab_pin.sym} 20 950 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 920 0 1 {name=l36 lab=VDD}
T {6 fins, above the pump current, so the buffer carries a lone pulse} 60 875 0 0 0.15 0.15 {}
C {pfet.sym} 520 920 0 0 {name=NPBI model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 540 890 0 1 {name=l37 lab=BM}
C {lab_pin.sym} 500 920 0 0 {name=l38 lab=VCTRL}
C {lab_pin.sym} 540 950 0 1 {name=l39 lab=BT}
C {lab_pin.sym} 540 920 0 1 {name=l40 lab=VDD}
T {PMOS pair: the window reaches down to 0.2 V} 580 875 0 0 0.15 0.15 {}
C {pfet.sym} 1040 920 0 0 {name=NPBO model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1060 890 0 1 {name=l41 lab=DUMMY}
C {lab_pin.sym} 1020 920 0 0 {name=l42 lab=DUMMY}
C {lab_pin.sym} 1060 950 0 1 {name=l43 lab=BT}
C {lab_pin.sym} 1060 920 0 1 {name=l44 lab=VDD}
T {feedback input} 1100 875 0 0 0.15 0.15 {}
C {nfet.sym} 1560 920 0 0 {name=NNBM model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1580 890 0 1 {name=l45 lab=BM}
C {lab_pin.sym} 1540 920 0 0 {name=l46 lab=BM}
C {lab_pin.sym} 1580 950 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 920 0 1 {name=l48 lab=VSS}
T {mirror load} 1620 875 0 0 0.15 0.15 {}
C {nfet.sym} 0 1120 0 0 {name=NNBO model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 1090 0 1 {name=l49 lab=DUMMY}
C {lab_pin.sym} -20 1120 0 0 {name=l50 lab=BM}
C {lab_pin.sym} 20 1150 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 20 1120 0 1 {name=l52 lab=VSS}
T {mirror load, drives DUMMY} 60 1075 0 0 0.15 0.15 {}
T {replica loop: the sink equals the source with their node at VCTRL} -40 1400 0 0 0.3 0.3 {}
C {pfet.sym} 0 1480 0 0 {name=NPR model=pmos_slvt l=40n nfin=4}
C {lab_pin.sym} 20 1450 0 1 {name=l53 lab=RP}
C {lab_pin.sym} -20 1480 0 0 {name=l54 lab=ICP}
C {lab_pin.sym} 20 1510 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 20 1480 0 1 {name=l56 lab=VDD}
T {copy of the source} 60 1435 0 0 0.15 0.15 {}
C {pfet.sym} 520 1480 0 0 {name=NPRS model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 1450 0 1 {name=l57 lab=REPL}
C {lab_pin.sym} 500 1480 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 540 1510 0 1 {name=l59 lab=RP}
C {lab_pin.sym} 540 1480 0 1 {name=l60 lab=VDD}
T {copy of a closed source switch, for the drop at the top of the window} 580 1435 0 0 0.15 0.15 {}
C {nfet.sym} 1040 1480 0 0 {name=NNRS model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1060 1450 0 1 {name=l61 lab=REPL}
C {lab_pin.sym} 1020 1480 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1060 1510 0 1 {name=l63 lab=RN}
C {lab_pin.sym} 1060 1480 0 1 {name=l64 lab=VSS}
T {copy of a closed sink switch} 1100 1435 0 0 0.15 0.15 {}
C {nfet.sym} 1560 1480 0 0 {name=NNR model=nmos_slvt l=40n nfin=4}
C {lab_pin.sym} 1580 1450 0 1 {name=l65 lab=RN}
C {lab_pin.sym} 1540 1480 0 0 {name=l66 lab=NBIAS}
C {lab_pin.sym} 1580 1510 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1580 1480 0 1 {name=l68 lab=VSS}
T {copy of the sink} 1620 1435 0 0 0.15 0.15 {}
C {pfet.sym} 0 1680 0 0 {name=NPRT model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 1650 0 1 {name=l69 lab=RT}
C {lab_pin.sym} -20 1680 0 0 {name=l70 lab=ICP}
C {lab_pin.sym} 20 1710 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 1680 0 1 {name=l72 lab=VDD}
T {tail, a quarter of ICP} 60 1635 0 0 0.15 0.15 {}
C {pfet.sym} 520 1680 0 0 {name=NPRI model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 540 1650 0 1 {name=l73 lab=RM}
C {lab_pin.sym} 500 1680 0 0 {name=l74 lab=REPL}
C {lab_pin.sym} 540 1710 0 1 {name=l75 lab=RT}
C {lab_pin.sym} 540 1680 0 1 {name=l76 lab=VDD}
T {REPL high raises NBIAS} 580 1635 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1680 0 0 {name=NPRV model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1060 1650 0 1 {name=l77 lab=NBIAS}
C {lab_pin.sym} 1020 1680 0 0 {name=l78 lab=VCTRL}
C {lab_pin.sym} 1060 1710 0 1 {name=l79 lab=RT}
C {lab_pin.sym} 1060 1680 0 1 {name=l80 lab=VDD}
T {reference input} 1100 1635 0 0 0.15 0.15 {}
C {nfet.sym} 1560 1680 0 0 {name=NNRM model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1580 1650 0 1 {name=l81 lab=RM}
C {lab_pin.sym} 1540 1680 0 0 {name=l82 lab=RM}
C {lab_pin.sym} 1580 1710 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1580 1680 0 1 {name=l84 lab=VSS}
T {mirror load} 1620 1635 0 0 0.15 0.15 {}
C {nfet.sym} 0 1880 0 0 {name=NNRO model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 20 1850 0 1 {name=l85 lab=NBIAS}
C {lab_pin.sym} -20 1880 0 0 {name=l86 lab=RM}
C {lab_pin.sym} 20 1910 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 1880 0 1 {name=l88 lab=VSS}
T {mirror load, drives NBIAS} 60 1835 0 0 0.15 0.15 {}
T {passives} -40 2160 0 0 0.3 0.3 {}
C {capa.sym} 0 2240 0 0 {name=CNB value="\{200f*cscale\}"}
C {lab_pin.sym} 0 2210 0 1 {name=l89 lab=NBIAS}
C {lab_pin.sym} 0 2270 0 1 {name=l90 lab=VSS}
T {dominant pole of the replica loop} 40 2195 0 0 0.15 0.15 {}
C {capa.sym} 520 2240 0 0 {name=CDUM value="\{100f*cscale\}"}
C {lab_pin.sym} 520 2210 0 1 {name=l91 lab=DUMMY}
C {lab_pin.sym} 520 2270 0 1 {name=l92 lab=VSS}
T {holds DUMMY through the switching edges} 560 2195 0 0 0.15 0.15 {}
T {wire load 0.15 fF times wire on every local net} -400 2540 0 0 0.15 0.15 {}
C {capa.sym} 0 2600 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2570 0 1 {name=l93 lab=SP}
C {lab_pin.sym} 0 2630 0 1 {name=l94 lab=VSS}
C {capa.sym} 200 2600 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 2570 0 1 {name=l95 lab=SN}
C {lab_pin.sym} 200 2630 0 1 {name=l96 lab=VSS}
C {capa.sym} 400 2600 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2570 0 1 {name=l97 lab=NBIAS}
C {lab_pin.sym} 400 2630 0 1 {name=l98 lab=VSS}
C {capa.sym} 600 2600 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 2570 0 1 {name=l99 lab=DUMMY}
C {lab_pin.sym} 600 2630 0 1 {name=l100 lab=VSS}
C {capa.sym} 800 2600 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 2570 0 1 {name=l101 lab=BT}
C {lab_pin.sym} 800 2630 0 1 {name=l102 lab=VSS}
C {capa.sym} 1000 2600 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 2570 0 1 {name=l103 lab=BM}
C {lab_pin.sym} 1000 2630 0 1 {name=l104 lab=VSS}
C {capa.sym} 1200 2600 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 2570 0 1 {name=l105 lab=REPL}
C {lab_pin.sym} 1200 2630 0 1 {name=l106 lab=VSS}
C {capa.sym} 1400 2600 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 2570 0 1 {name=l107 lab=RP}
C {lab_pin.sym} 1400 2630 0 1 {name=l108 lab=VSS}
C {capa.sym} 0 2740 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2710 0 1 {name=l109 lab=RN}
C {lab_pin.sym} 0 2770 0 1 {name=l110 lab=VSS}
C {capa.sym} 200 2740 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 2710 0 1 {name=l111 lab=RT}
C {lab_pin.sym} 200 2770 0 1 {name=l112 lab=VSS}
C {capa.sym} 400 2740 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2710 0 1 {name=l113 lab=RM}
C {lab_pin.sym} 400 2770 0 1 {name=l114 lab=VSS}
