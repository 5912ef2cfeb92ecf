v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replicabias   replica bias of the starved delay line} -600 -900 0 0 0.4 0.4 {}
C {ipin.sym} -600 -800 0 0 {name=p1 lab=VCTRL}
C {ipin.sym} -600 -760 0 0 {name=p2 lab=EN}
C {opin.sym} -600 -720 0 0 {name=p3 lab=VBN}
C {opin.sym} -600 -680 0 0 {name=p4 lab=VBP}
C {opin.sym} -600 -640 0 0 {name=p5 lab=VPRE}
C {iopin.sym} -600 -600 0 0 {name=p6 lab=ICP}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -520 0 0 {name=p8 lab=VSS}
T {level shift} -340 -820 0 0 0.3 0.3 {}
C {pfet.sym} -300 -560 0 0 {name=NF[251:0] model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} -280 -590 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} -320 -560 0 0 {name=l2 lab=VCTRL}
C {lab_pin.sym} -280 -530 0 1 {name=l3 lab=VBN}
C {lab_pin.sym} -280 -560 0 1 {name=l4 lab=VDD}
T {follower, 6 fins times 42: VBN sits 0.17 to 0.26 V above VCTRL over the corners, so the starving NMOS runs 0.48 to 0.60 V above VSS at VPRE; its source drives the line's VBN gates with no capacitor} -240 -600 0 0 0.15 0.15 {}
C {pfet.sym} -300 -700 0 0 {name=NFL[41:0] model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} -280 -730 0 1 {name=l5 lab=VBN}
C {lab_pin.sym} -320 -700 0 0 {name=l6 lab=G}
C {lab_pin.sym} -280 -670 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -280 -700 0 1 {name=l8 lab=VDD}
T {follower load, 1 fin times 42, a current source from VPRE, so that VBN follows VCTRL closely} -240 -740 0 0 0.15 0.15 {}
C {res.sym} -460 -460 0 0 {name=RFL value="\{100k*rscale\}"}
C {lab_pin.sym} -460 -490 0 1 {name=l81 lab=VPRE}
C {lab_pin.sym} -460 -430 0 1 {name=l82 lab=G}
C {capa.sym} -340 -460 0 0 {name=CFL value="\{1p*cscale\}"}
C {lab_pin.sym} -340 -490 0 1 {name=l83 lab=G}
C {lab_pin.sym} -340 -430 0 1 {name=l84 lab=VSS}
T {low-pass of 1.6 MHz on the follower load's gate: the VPRE divider's noise reached VBN, 88 uV of 357 uV referred to VCTRL at tt; no DC current, so G sits at VPRE} -300 -420 0 0 0.15 0.15 {}
T {replica rail} -40 -820 0 0 0.3 0.3 {}
C {pfet.sym} 0 -700 0 0 {name=NRP[125:0] model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 -730 0 1 {name=l11 lab=RP}
C {lab_pin.sym} -20 -700 0 0 {name=l12 lab=VBP}
C {lab_pin.sym} 20 -670 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 -700 0 1 {name=l14 lab=VDD}
T {copy of a stage's starving PMOS, 3 fins times 42} 60 -740 0 0 0.15 0.15 {}
C {pfet.sym} 0 -560 0 0 {name=NRPS[251:0] model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -590 0 1 {name=l15 lab=M}
C {lab_pin.sym} -20 -560 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 20 -530 0 1 {name=l17 lab=RP}
C {lab_pin.sym} 20 -560 0 1 {name=l18 lab=VDD}
T {copy of the rail switch, on, 6 fins times 42} 60 -600 0 0 0.15 0.15 {}
C {nfet.sym} 0 -420 0 0 {name=NRNS[167:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 20 -450 0 1 {name=l19 lab=M}
C {lab_pin.sym} -20 -420 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 20 -390 0 1 {name=l21 lab=RN}
C {lab_pin.sym} 20 -420 0 1 {name=l22 lab=VSS}
T {copy of the rail switch, 4 fins times 42; EN low cuts the replica and VBP rises to VDD} 60 -460 0 0 0.15 0.15 {}
C {nfet.sym} 0 -280 0 0 {name=NRN[83:0] model=nmos_slvt l=40n nfin=1}
C {lab_pin.sym} 20 -310 0 1 {name=l23 lab=RN}
C {lab_pin.sym} -20 -280 0 0 {name=l24 lab=VBN}
C {lab_pin.sym} 20 -250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l26 lab=VSS}
T {copy of a stage's starving NMOS, 2 fins times 42} 60 -320 0 0 0.15 0.15 {}
T {amplifier, holds M at REF} 560 -820 0 0 0.3 0.3 {}
C {res.sym} 600 -700 0 0 {name=RD1 value="\{204k*rscale\}"}
C {lab_pin.sym} 600 -730 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 600 -670 0 1 {name=l28 lab=REF}
T {REF 7 mV under VDD/2: rising and falling tap delays then differ by under 1 ps at every corner (band at T/8, 1 GHz)} 640 -740 0 0 0.15 0.15 {}
C {res.sym} 600 -560 0 0 {name=RD2 value="\{196k*rscale\}"}
C {lab_pin.sym} 600 -590 0 1 {name=l29 lab=REF}
C {lab_pin.sym} 600 -530 0 1 {name=l30 lab=VSS}
C {capa.sym} 760 -560 0 0 {name=CREF value="\{1p*cscale\}"}
C {lab_pin.sym} 760 -590 0 1 {name=l85 lab=REF}
C {lab_pin.sym} 760 -530 0 1 {name=l86 lab=T}
T {low-pass of 1.6 MHz with the divider, whose 100 kOhm noise set 0.34 of 0.357 mV of the bias's noise referred to VCTRL at tt. It goes to the tail and not to VSS: to VSS the amplifier's full gain reached 1 GHz and the step overshot 17 % at ss} 800 -600 0 0 0.15 0.15 {}
C {res.sym} 1100 -860 0 0 {name=RT value="\{952*rscale\}"}
C {lab_pin.sym} 1100 -890 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1100 -830 0 1 {name=l32 lab=T}
T {tail, about 140 uA at tt: sets the replica loop's crossover with the line's gate load on VBP; 1.36 times the current read bias_match 4.94 % at ss} 1140 -900 0 0 0.15 0.15 {}
C {pfet.sym} 900 -700 0 0 {name=NA1[83:0] model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 920 -730 0 1 {name=l33 lab=D1}
C {lab_pin.sym} 880 -700 0 0 {name=l34 lab=M}
C {lab_pin.sym} 920 -670 0 1 {name=l35 lab=T}
C {lab_pin.sym} 920 -700 0 1 {name=l36 lab=VDD}
T {PMOS input pair, 2 fins times 42, so VBP can swing down to 0.08 V; 2x min length for offset} 960 -740 0 0 0.15 0.15 {}
C {pfet.sym} 1300 -700 0 0 {name=NA2[83:0] model=pmos_slvt l=40n nfin=1}
C {lab_pin.sym} 1320 -730 0 1 {name=l37 lab=VBP}
C {lab_pin.sym} 1280 -700 0 0 {name=l38 lab=REF}
C {lab_pin.sym} 1320 -670 0 1 {name=l39 lab=T}
C {lab_pin.sym} 1320 -700 0 1 {name=l40 lab=VDD}
T {M high raises VBP, 2 fins times 42} 1360 -740 0 0 0.15 0.15 {}
C {nfet.sym} 900 -500 0 0 {name=NA3[251:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 920 -530 0 1 {name=l41 lab=D1}
C {lab_pin.sym} 880 -500 0 0 {name=l42 lab=D1}
C {lab_pin.sym} 920 -470 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 920 -500 0 1 {name=l44 lab=VSS}
T {mirror load, 6 fins times 42 at minimum length: a low saturation voltage keeps the gain with VBP at 0.07 V (ss, VCTRL 0.45 V), bias_match 4.6 % at ss against 4.9 % at 40 nm} 960 -540 0 0 0.15 0.15 {}
C {nfet.sym} 1300 -500 0 0 {name=NA4[251:0] model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1320 -530 0 1 {name=l45 lab=VBP}
C {lab_pin.sym} 1280 -500 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 1320 -470 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 -500 0 1 {name=l48 lab=VSS}
T {mirror load, drives VBP, 6 fins times 42 at minimum length} 1360 -540 0 0 0.15 0.15 {}
C {capa.sym} 1500 -560 0 0 {name=CM value="\{30f*cscale\}"}
C {lab_pin.sym} 1500 -590 0 1 {name=l49 lab=VBP}
C {lab_pin.sym} 1500 -530 0 1 {name=l50 lab=Z}
T {Miller capacitor from VBP to M, not to a rail: splits the poles of M and VBP, so the loop does not ring at VCTRL 0.20 V (step overshoot 21 % without it, under 4 % with it and RZ at ss)} 1540 -600 0 0 0.15 0.15 {}
C {res.sym} 1500 -420 0 0 {name=RZ value="\{1.2k*rscale\}"}
C {lab_pin.sym} 1500 -450 0 1 {name=l77 lab=Z}
C {lab_pin.sym} 1500 -390 0 1 {name=l78 lab=M}
T {blocks the fast path from M through the capacitor to VBP, which set the overshoot} 1540 -460 0 0 0.15 0.15 {}
T {preset level} -40 -120 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=RP1 value="\{22.5k*rscale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l52 lab=VPRE}
T {VPRE a fixed share of VDD: 0.309 to 0.341 V over the corners} 40 -40 0 0 0.15 0.15 {}
T {42 kOhm in all, 10.4 kOhm seen from VPRE: the preset switch recharges the filter through it from either end of the window within seven logic cycles at ss, for 17 uA at tt} 40 60 0 0 0.15 0.15 {}
C {res.sym} 0 140 0 0 {name=RP2 value="\{19.5k*rscale\}"}
C {lab_pin.sym} 0 110 0 1 {name=l53 lab=VPRE}
C {lab_pin.sym} 0 170 0 1 {name=l54 lab=VSS}
T {pump reference} 560 -120 0 0 0.3 0.3 {}
C {nfet.sym} 600 40 0 0 {name=NICS model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 620 10 0 1 {name=l55 lab=ICP}
C {lab_pin.sym} 580 40 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 620 70 0 1 {name=l57 lab=IC}
C {lab_pin.sym} 620 40 0 1 {name=l58 lab=VSS}
T {copy of the rail switch, so the copy sees the rail's drain voltage; EN low stops ICP} 660 0 0 0 0.15 0.15 {}
C {nfet.sym} 600 180 0 0 {name=NIC model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 620 150 0 1 {name=l59 lab=IC}
C {lab_pin.sym} 580 180 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 620 210 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 620 180 0 1 {name=l62 lab=VSS}
T {copy of the starving NMOS, 2 fins, unscaled: ICP sinks 1/42 of the replica's current, so the pump, the filter and the preset switch keep their sizes} 660 140 0 0 0.15 0.15 {}
T {wire load, 0.15 fF on each local net} 0 240 0 0 0.15 0.15 {}
C {capa.sym} 0 300 0 0 {name=CWRP value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 270 0 1 {name=l63 lab=RP}
C {lab_pin.sym} 0 330 0 1 {name=l64 lab=VSS}
C {capa.sym} 120 300 0 0 {name=CWM value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 120 270 0 1 {name=l65 lab=M}
C {lab_pin.sym} 120 330 0 1 {name=l66 lab=VSS}
C {capa.sym} 240 300 0 0 {name=CWRN value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 240 270 0 1 {name=l67 lab=RN}
C {lab_pin.sym} 240 330 0 1 {name=l68 lab=VSS}
C {capa.sym} 360 300 0 0 {name=CWREF value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 360 270 0 1 {name=l69 lab=REF}
C {lab_pin.sym} 360 330 0 1 {name=l70 lab=VSS}
C {capa.sym} 480 300 0 0 {name=CWD1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 480 270 0 1 {name=l71 lab=D1}
C {lab_pin.sym} 480 330 0 1 {name=l72 lab=VSS}
C {capa.sym} 600 300 0 0 {name=CWT value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 270 0 1 {name=l73 lab=T}
C {lab_pin.sym} 600 330 0 1 {name=l74 lab=VSS}
C {capa.sym} 720 300 0 0 {name=CWIC value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 720 270 0 1 {name=l75 lab=IC}
C {lab_pin.sym} 720 330 0 1 {name=l76 lab=VSS}
C {capa.sym} 840 300 0 0 {name=CWZ value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 840 270 0 1 {name=l79 lab=Z}
C {lab_pin.sym} 840 330 0 1 {name=l80 lab=VSS}
C {capa.sym} 960 300 0 0 {name=CWG value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 960 270 0 1 {name=l87 lab=G}
C {lab_pin.sym} 960 330 0 1 {name=l88 lab=VSS}
