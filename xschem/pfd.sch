v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd   armed three-state phase-frequency detector} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=REFT}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=FB}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=ARM}
C {opin.sym} -400 -240 0 0 {name=p4 lab=UP}
C {opin.sym} -400 -200 0 0 {name=p5 lab=UPB}
C {opin.sym} -400 -160 0 0 {name=p6 lab=DN}
C {opin.sym} -400 -120 0 0 {name=p7 lab=DNB}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=VSS}
T {Input buffers, alike on REFT and FB; the arm latch stays on the REFT pin} 0 -520 0 0 0.2 0.2 {}
C {pfet.sym} 0 -400 0 0 {name=NPIR model=pmos_slvt l=25n nfin=2}
C {lab_pin.sym} 20 -430 0 1 {name=l179 lab=REFTB}
C {lab_pin.sym} -20 -400 0 0 {name=l180 lab=REFT}
C {lab_pin.sym} 20 -370 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l182 lab=VDD}
T {long gate: threshold 25 mV under VDD/2 cancels the lag on a slow FB edge} 90 -445 0 0 0.15 0.15 {}
C {nfet.sym} 520 -400 0 0 {name=NNIR model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 -430 0 1 {name=l183 lab=REFTB}
C {lab_pin.sym} 500 -400 0 0 {name=l184 lab=REFT}
C {lab_pin.sym} 540 -370 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 540 -400 0 1 {name=l186 lab=VSS}
T {2 fins: loads the pin like one mixer input} 610 -445 0 0 0.15 0.15 {}
C {pfet.sym} 1040 -400 0 0 {name=NPBR model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1060 -430 0 1 {name=l187 lab=REFTD}
C {lab_pin.sym} 1020 -400 0 0 {name=l188 lab=REFTB}
C {lab_pin.sym} 1060 -370 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1060 -400 0 1 {name=l190 lab=VDD}
T {strong pull-up trips early on the slowed fall of the first stage} 1130 -445 0 0 0.15 0.15 {}
C {nfet.sym} 1560 -400 0 0 {name=NNBR model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1580 -430 0 1 {name=l191 lab=REFTD}
C {lab_pin.sym} 1540 -400 0 0 {name=l192 lab=REFTB}
C {lab_pin.sym} 1580 -370 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1580 -400 0 1 {name=l194 lab=VSS}
T {weak and long: raises the threshold; only the precharge waits on it} 1650 -445 0 0 0.15 0.15 {}
C {pfet.sym} 0 -200 0 0 {name=NPIF model=pmos_slvt l=25n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l195 lab=FBB}
C {lab_pin.sym} -20 -200 0 0 {name=l196 lab=FB}
C {lab_pin.sym} 20 -170 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l198 lab=VDD}
T {long gate: threshold 25 mV under VDD/2 cancels the lag on a slow FB edge} 90 -245 0 0 0.15 0.15 {}
C {nfet.sym} 520 -200 0 0 {name=NNIF model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 540 -230 0 1 {name=l199 lab=FBB}
C {lab_pin.sym} 500 -200 0 0 {name=l200 lab=FB}
C {lab_pin.sym} 540 -170 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 540 -200 0 1 {name=l202 lab=VSS}
T {2 fins: loads the pin like one mixer input} 610 -245 0 0 0.15 0.15 {}
C {pfet.sym} 1040 -200 0 0 {name=NPBF model=pmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1060 -230 0 1 {name=l203 lab=FBD}
C {lab_pin.sym} 1020 -200 0 0 {name=l204 lab=FBB}
C {lab_pin.sym} 1060 -170 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 1060 -200 0 1 {name=l206 lab=VDD}
T {strong pull-up trips early on the slowed fall of the first stage} 1130 -245 0 0 0.15 0.15 {}
C {nfet.sym} 1560 -200 0 0 {name=NNBF model=nmos_rvt l=80n nfin=1}
C {lab_pin.sym} 1580 -230 0 1 {name=l207 lab=FBD}
C {lab_pin.sym} 1540 -200 0 0 {name=l208 lab=FBB}
C {lab_pin.sym} 1580 -170 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1580 -200 0 1 {name=l210 lab=VSS}
T {weak and long: raises the threshold; only the precharge waits on it} 1650 -245 0 0 0.15 0.15 {}
C {pfet.sym} 0 0 0 0 {name=NPRU model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=XU1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {reset cuts the precharge, no fight while disarmed} 90 -45 0 0 0.15 0.15 {}
C {pfet.sym} 520 0 0 0 {name=NPCU model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=XU}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=REFTD}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=XU1}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VDD}
T {precharges XU while REFTD is low} 610 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1040 0 0 0 {name=NNRU model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=XU}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=RST}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=VSS}
T {reset discharge of X, sets the reset pulse} 1130 -45 0 0 0.15 0.15 {}
C {pfet.sym} 1560 0 0 0 {name=NPYU model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 -30 0 1 {name=l13 lab=YU}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=XU}
C {lab_pin.sym} 1580 30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 1580 0 0 1 {name=l16 lab=VDD}
T {restores YU after reset} 1650 -45 0 0 0.15 0.15 {}
C {nfet.sym} 0 200 0 0 {name=NNCU model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=YU}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=REFTD}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=YU1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
T {fires on the REFTD rising edge} 90 155 0 0 0.15 0.15 {}
C {nfet.sym} 520 200 0 0 {name=NNXU model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=YU1}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=XU}
C {lab_pin.sym} 540 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=VSS}
T {armed by a precharged X} 610 155 0 0 0.15 0.15 {}
C {pfet.sym} 1040 200 0 0 {name=NP1U model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 170 0 1 {name=l25 lab=QU}
C {lab_pin.sym} 1020 200 0 0 {name=l26 lab=YU}
C {lab_pin.sym} 1060 230 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1060 200 0 1 {name=l28 lab=VDD}
T {first of two, matched to the slow inverter} 1130 155 0 0 0.15 0.15 {}
C {nfet.sym} 1560 200 0 0 {name=NN1U model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 170 0 1 {name=l29 lab=QU}
C {lab_pin.sym} 1540 200 0 0 {name=l30 lab=YU}
C {lab_pin.sym} 1580 230 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1580 200 0 1 {name=l32 lab=VSS}
T {first of two, matched to the slow inverter} 1650 155 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NP2U model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=UPB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=QU}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=VDD}
T {drives UPB into a pump switch} 90 355 0 0 0.15 0.15 {}
C {nfet.sym} 520 400 0 0 {name=NN2U model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 370 0 1 {name=l37 lab=UPB}
C {lab_pin.sym} 500 400 0 0 {name=l38 lab=QU}
C {lab_pin.sym} 540 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 540 400 0 1 {name=l40 lab=VSS}
T {drives UPB into a pump switch} 610 355 0 0 0.15 0.15 {}
C {pfet.sym} 1040 400 0 0 {name=NPSU model=pmos_rvt l=22.5n nfin=1}
C {lab_pin.sym} 1060 370 0 1 {name=l41 lab=UP}
C {lab_pin.sym} 1020 400 0 0 {name=l42 lab=YU}
C {lab_pin.sym} 1060 430 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1060 400 0 1 {name=l44 lab=VDD}
T {long gate, delay equals two inverters} 1130 355 0 0 0.15 0.15 {}
C {nfet.sym} 1560 400 0 0 {name=NNSU model=nmos_rvt l=42n nfin=1}
C {lab_pin.sym} 1580 370 0 1 {name=l45 lab=UP}
C {lab_pin.sym} 1540 400 0 0 {name=l46 lab=YU}
C {lab_pin.sym} 1580 430 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1580 400 0 1 {name=l48 lab=VSS}
T {long gate, delay equals two inverters} 1650 355 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=NPRD model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=XD1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=RST}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {reset cuts the precharge, no fight while disarmed} 90 555 0 0 0.15 0.15 {}
C {pfet.sym} 520 600 0 0 {name=NPCD model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 570 0 1 {name=l53 lab=XD}
C {lab_pin.sym} 500 600 0 0 {name=l54 lab=FBD}
C {lab_pin.sym} 540 630 0 1 {name=l55 lab=XD1}
C {lab_pin.sym} 540 600 0 1 {name=l56 lab=VDD}
T {precharges XD while FBD is low} 610 555 0 0 0.15 0.15 {}
C {nfet.sym} 1040 600 0 0 {name=NNRD model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 570 0 1 {name=l57 lab=XD}
C {lab_pin.sym} 1020 600 0 0 {name=l58 lab=RST}
C {lab_pin.sym} 1060 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1060 600 0 1 {name=l60 lab=VSS}
T {reset discharge of X, sets the reset pulse} 1130 555 0 0 0.15 0.15 {}
C {pfet.sym} 1560 600 0 0 {name=NPYD model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 570 0 1 {name=l61 lab=YD}
C {lab_pin.sym} 1540 600 0 0 {name=l62 lab=XD}
C {lab_pin.sym} 1580 630 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1580 600 0 1 {name=l64 lab=VDD}
T {restores YD after reset} 1650 555 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=NNCD model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=YD}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=FBD}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=YD1}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=VSS}
T {fires on the FBD rising edge} 90 755 0 0 0.15 0.15 {}
C {nfet.sym} 520 800 0 0 {name=NNXD model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 770 0 1 {name=l69 lab=YD1}
C {lab_pin.sym} 500 800 0 0 {name=l70 lab=XD}
C {lab_pin.sym} 540 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 540 800 0 1 {name=l72 lab=VSS}
T {armed by a precharged X} 610 755 0 0 0.15 0.15 {}
C {pfet.sym} 1040 800 0 0 {name=NP1D model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 770 0 1 {name=l73 lab=QD}
C {lab_pin.sym} 1020 800 0 0 {name=l74 lab=YD}
C {lab_pin.sym} 1060 830 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1060 800 0 1 {name=l76 lab=VDD}
T {first of two, matched to the slow inverter} 1130 755 0 0 0.15 0.15 {}
C {nfet.sym} 1560 800 0 0 {name=NN1D model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1580 770 0 1 {name=l77 lab=QD}
C {lab_pin.sym} 1540 800 0 0 {name=l78 lab=YD}
C {lab_pin.sym} 1580 830 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1580 800 0 1 {name=l80 lab=VSS}
T {first of two, matched to the slow inverter} 1650 755 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=NP2D model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=DNB}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=QD}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=VDD}
T {drives DNB into a pump switch} 90 955 0 0 0.15 0.15 {}
C {nfet.sym} 520 1000 0 0 {name=NN2D model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 970 0 1 {name=l85 lab=DNB}
C {lab_pin.sym} 500 1000 0 0 {name=l86 lab=QD}
C {lab_pin.sym} 540 1030 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 540 1000 0 1 {name=l88 lab=VSS}
T {drives DNB into a pump switch} 610 955 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1000 0 0 {name=NPSD model=pmos_rvt l=24.5n nfin=1}
C {lab_pin.sym} 1060 970 0 1 {name=l89 lab=DN}
C {lab_pin.sym} 1020 1000 0 0 {name=l90 lab=YD}
C {lab_pin.sym} 1060 1030 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1060 1000 0 1 {name=l92 lab=VDD}
T {long gate, delay equals two inverters} 1130 955 0 0 0.15 0.15 {}
C {nfet.sym} 1560 1000 0 0 {name=NNSD model=nmos_rvt l=33n nfin=1}
C {lab_pin.sym} 1580 970 0 1 {name=l93 lab=DN}
C {lab_pin.sym} 1540 1000 0 0 {name=l94 lab=YD}
C {lab_pin.sym} 1580 1030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1580 1000 0 1 {name=l96 lab=VSS}
T {long gate, delay equals two inverters} 1650 955 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=NPO1 model=pmos_rvt l=50n nfin=2}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=O1}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=YU}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=VDD}
T {series pull-up, both fired} 90 1155 0 0 0.15 0.15 {}
C {pfet.sym} 520 1200 0 0 {name=NPO2 model=pmos_rvt l=50n nfin=2}
C {lab_pin.sym} 540 1170 0 1 {name=l101 lab=RST}
C {lab_pin.sym} 500 1200 0 0 {name=l102 lab=YD}
C {lab_pin.sym} 540 1230 0 1 {name=l103 lab=O1}
C {lab_pin.sym} 540 1200 0 1 {name=l104 lab=VDD}
T {series pull-up, both fired} 610 1155 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1200 0 0 {name=NPO3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 1170 0 1 {name=l105 lab=RST}
C {lab_pin.sym} 1020 1200 0 0 {name=l106 lab=ARMQ}
C {lab_pin.sym} 1060 1230 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1060 1200 0 1 {name=l108 lab=VDD}
T {holds reset while disarmed} 1130 1155 0 0 0.15 0.15 {}
C {nfet.sym} 1560 1200 0 0 {name=NNO1 model=nmos_rvt l=50n nfin=1}
C {lab_pin.sym} 1580 1170 0 1 {name=l109 lab=RST}
C {lab_pin.sym} 1540 1200 0 0 {name=l110 lab=YU}
C {lab_pin.sym} 1580 1230 0 1 {name=l111 lab=O2}
C {lab_pin.sym} 1580 1200 0 1 {name=l112 lab=VSS}
T {ends reset, length sets pulse width} 1650 1155 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=NNO2 model=nmos_rvt l=50n nfin=1}
C {lab_pin.sym} 20 1370 0 1 {name=l113 lab=RST}
C {lab_pin.sym} -20 1400 0 0 {name=l114 lab=YD}
C {lab_pin.sym} 20 1430 0 1 {name=l115 lab=O2}
C {lab_pin.sym} 20 1400 0 1 {name=l116 lab=VSS}
T {ends reset, length sets pulse width} 90 1355 0 0 0.15 0.15 {}
C {nfet.sym} 520 1400 0 0 {name=NNO3 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 540 1370 0 1 {name=l117 lab=O2}
C {lab_pin.sym} 500 1400 0 0 {name=l118 lab=ARMQ}
C {lab_pin.sym} 540 1430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 540 1400 0 1 {name=l120 lab=VSS}
T {armed footer} 610 1355 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1400 0 0 {name=NPA1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 1060 1370 0 1 {name=l121 lab=A1}
C {lab_pin.sym} 1020 1400 0 0 {name=l122 lab=ARM}
C {lab_pin.sym} 1060 1430 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1060 1400 0 1 {name=l124 lab=VDD}
T {strong, B wins the race with ARMQ} 1130 1355 0 0 0.15 0.15 {}
C {pfet.sym} 1560 1400 0 0 {name=NPA2 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 1370 0 1 {name=l125 lab=ARMB}
C {lab_pin.sym} 1540 1400 0 0 {name=l126 lab=REFT}
C {lab_pin.sym} 1580 1430 0 1 {name=l127 lab=A1}
C {lab_pin.sym} 1580 1400 0 1 {name=l128 lab=VDD}
T {evaluates while REFT is low} 1650 1355 0 0 0.15 0.15 {}
C {nfet.sym} 0 1600 0 0 {name=NNA1 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 1 {name=l129 lab=ARMB}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=REFT}
C {lab_pin.sym} 20 1630 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=VSS}
T {clears B while REFT is high} 90 1555 0 0 0.15 0.15 {}
C {pfet.sym} 520 1600 0 0 {name=NPA3 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 540 1570 0 1 {name=l133 lab=A2}
C {lab_pin.sym} 500 1600 0 0 {name=l134 lab=REFT}
C {lab_pin.sym} 540 1630 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 540 1600 0 1 {name=l136 lab=VDD}
T {ARMQ set only while REFT is low} 610 1555 0 0 0.15 0.15 {}
C {pfet.sym} 1040 1600 0 0 {name=NPA4 model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1060 1570 0 1 {name=l137 lab=ARMQ}
C {lab_pin.sym} 1020 1600 0 0 {name=l138 lab=ARMB}
C {lab_pin.sym} 1060 1630 0 1 {name=l139 lab=A2}
C {lab_pin.sym} 1060 1600 0 1 {name=l140 lab=VDD}
T {weak, loses the race with B} 1130 1555 0 0 0.15 0.15 {}
C {nfet.sym} 1560 1600 0 0 {name=NNA2 model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 1580 1570 0 1 {name=l141 lab=ARMQ}
C {lab_pin.sym} 1540 1600 0 0 {name=l142 lab=ARMB}
C {lab_pin.sym} 1580 1630 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1580 1600 0 1 {name=l144 lab=VSS}
T {disarms} 1650 1555 0 0 0.15 0.15 {}
C {capa.sym} 0 2000 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 1970 0 1 {name=l145 lab=XU}
C {lab_pin.sym} 0 2030 0 1 {name=l146 lab=VSS}
C {capa.sym} 200 2000 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 1970 0 1 {name=l147 lab=XU1}
C {lab_pin.sym} 200 2030 0 1 {name=l148 lab=VSS}
C {capa.sym} 400 2000 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 1970 0 1 {name=l149 lab=YU}
C {lab_pin.sym} 400 2030 0 1 {name=l150 lab=VSS}
C {capa.sym} 600 2000 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 1970 0 1 {name=l151 lab=YU1}
C {lab_pin.sym} 600 2030 0 1 {name=l152 lab=VSS}
C {capa.sym} 800 2000 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 1970 0 1 {name=l153 lab=QU}
C {lab_pin.sym} 800 2030 0 1 {name=l154 lab=VSS}
C {capa.sym} 1000 2000 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 1970 0 1 {name=l155 lab=XD}
C {lab_pin.sym} 1000 2030 0 1 {name=l156 lab=VSS}
C {capa.sym} 1200 2000 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 1970 0 1 {name=l157 lab=XD1}
C {lab_pin.sym} 1200 2030 0 1 {name=l158 lab=VSS}
C {capa.sym} 1400 2000 0 0 {name=CW8 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 1970 0 1 {name=l159 lab=YD}
C {lab_pin.sym} 1400 2030 0 1 {name=l160 lab=VSS}
C {capa.sym} 0 2140 0 0 {name=CW9 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2110 0 1 {name=l161 lab=YD1}
C {lab_pin.sym} 0 2170 0 1 {name=l162 lab=VSS}
C {capa.sym} 200 2140 0 0 {name=CW10 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 2110 0 1 {name=l163 lab=QD}
C {lab_pin.sym} 200 2170 0 1 {name=l164 lab=VSS}
C {capa.sym} 400 2140 0 0 {name=CW11 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2110 0 1 {name=l165 lab=RST}
C {lab_pin.sym} 400 2170 0 1 {name=l166 lab=VSS}
C {capa.sym} 600 2140 0 0 {name=CW12 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 2110 0 1 {name=l167 lab=O1}
C {lab_pin.sym} 600 2170 0 1 {name=l168 lab=VSS}
C {capa.sym} 800 2140 0 0 {name=CW13 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 2110 0 1 {name=l169 lab=O2}
C {lab_pin.sym} 800 2170 0 1 {name=l170 lab=VSS}
C {capa.sym} 1000 2140 0 0 {name=CW14 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1000 2110 0 1 {name=l171 lab=A1}
C {lab_pin.sym} 1000 2170 0 1 {name=l172 lab=VSS}
C {capa.sym} 1200 2140 0 0 {name=CW15 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1200 2110 0 1 {name=l173 lab=ARMB}
C {lab_pin.sym} 1200 2170 0 1 {name=l174 lab=VSS}
C {capa.sym} 1400 2140 0 0 {name=CW16 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 2110 0 1 {name=l175 lab=A2}
C {lab_pin.sym} 1400 2170 0 1 {name=l176 lab=VSS}
C {capa.sym} 0 2280 0 0 {name=CW17 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 2250 0 1 {name=l177 lab=ARMQ}
C {lab_pin.sym} 0 2310 0 1 {name=l178 lab=VSS}
C {capa.sym} 200 2280 0 0 {name=CW18 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 200 2250 0 1 {name=l211 lab=REFTB}
C {lab_pin.sym} 200 2310 0 1 {name=l212 lab=VSS}
C {capa.sym} 400 2280 0 0 {name=CW19 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 2250 0 1 {name=l213 lab=REFTD}
C {lab_pin.sym} 400 2310 0 1 {name=l214 lab=VSS}
C {capa.sym} 600 2280 0 0 {name=CW20 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 2250 0 1 {name=l215 lab=FBB}
C {lab_pin.sym} 600 2310 0 1 {name=l216 lab=VSS}
C {capa.sym} 800 2280 0 0 {name=CW21 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 2250 0 1 {name=l217 lab=FBD}
C {lab_pin.sym} 800 2310 0 1 {name=l218 lab=VSS}
T {wire load 0.15 fF times wire on every local net} -400 1940 0 0 0.15 0.15 {}
