v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phasemixer   resistive two-input phase interpolator} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=B}
C {opin.sym} -400 -380 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VSS}
T {Input inverters: light equal load on the taps; they drive the complement average} -400 -300 0 0 0.2 0.2 {}
C {pfet.sym} 0 -200 0 0 {name=NPA1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=AINV}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {2 fins: Ron about 5k, a quarter of R; light tap load} 60 -245 0 0 0.15 0.15 {}
C {nfet.sym} 0 -80 0 0 {name=NA1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -110 0 1 {name=l5 lab=AINV}
C {lab_pin.sym} -20 -80 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -50 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VSS}
T {2 fins, equal to NPA1} 60 -125 0 0 0.15 0.15 {}
C {pfet.sym} 400 -200 0 0 {name=NPB1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=BINV}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=B}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
T {copy of NPA1} 460 -245 0 0 0.15 0.15 {}
C {nfet.sym} 400 -80 0 0 {name=NB1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 -110 0 1 {name=l13 lab=BINV}
C {lab_pin.sym} 380 -80 0 0 {name=l14 lab=B}
C {lab_pin.sym} 420 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l16 lab=VSS}
T {copy of NA1} 460 -125 0 0 0.15 0.15 {}
T {True drivers for the true average} -400 20 0 0 0.2 0.2 {}
C {pfet.sym} 0 120 0 0 {name=NPA2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l17 lab=ABUF}
C {lab_pin.sym} -20 120 0 0 {name=l18 lab=AINV}
C {lab_pin.sym} 20 150 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=VDD}
T {2 fins, same Ron as NPA1 so both averages share one tau} 60 75 0 0 0.15 0.15 {}
C {nfet.sym} 0 240 0 0 {name=NA2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 210 0 1 {name=l21 lab=ABUF}
C {lab_pin.sym} -20 240 0 0 {name=l22 lab=AINV}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l24 lab=VSS}
T {2 fins, equal to NPA2} 60 195 0 0 0.15 0.15 {}
C {pfet.sym} 400 120 0 0 {name=NPB2 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 90 0 1 {name=l25 lab=BBUF}
C {lab_pin.sym} 380 120 0 0 {name=l26 lab=BINV}
C {lab_pin.sym} 420 150 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 420 120 0 1 {name=l28 lab=VDD}
T {copy of NPA2} 460 75 0 0 0.15 0.15 {}
C {nfet.sym} 400 240 0 0 {name=NB2 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 420 210 0 1 {name=l29 lab=BBUF}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=BINV}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=VSS}
T {copy of NA2} 460 195 0 0 0.15 0.15 {}
T {Equal ideal weights R1..R4. R5 and R6 hold MIXC 10 % of VDD above MIXT on the plateau between two edges, so the detector's offset never trips it early} 800 -300 0 0 0.2 0.2 {}
C {res.sym} 800 -200 0 0 {name=R1 value="\{20k*rscale\}"}
C {lab_pin.sym} 800 -230 0 1 {name=l33 lab=ABUF}
C {lab_pin.sym} 800 -170 0 1 {name=l34 lab=MIXT}
T {4x driver Ron, so R sets the weight} 830 -210 0 0 0.15 0.15 {}
C {res.sym} 1000 -200 0 0 {name=R2 value="\{20k*rscale\}"}
C {lab_pin.sym} 1000 -230 0 1 {name=l35 lab=BBUF}
C {lab_pin.sym} 1000 -170 0 1 {name=l36 lab=MIXT}
T {equal to R1} 1030 -210 0 0 0.15 0.15 {}
C {res.sym} 800 0 0 0 {name=R3 value="\{20k*rscale\}"}
C {lab_pin.sym} 800 -30 0 1 {name=l37 lab=AINV}
C {lab_pin.sym} 800 30 0 1 {name=l38 lab=MIXC}
T {equal to R1} 830 -10 0 0 0.15 0.15 {}
C {res.sym} 1000 0 0 0 {name=R4 value="\{20k*rscale\}"}
C {lab_pin.sym} 1000 -30 0 1 {name=l39 lab=BINV}
C {lab_pin.sym} 1000 30 0 1 {name=l40 lab=MIXC}
T {equal to R1} 1030 -10 0 0 0.15 0.15 {}
C {res.sym} 1200 -200 0 0 {name=R5 value="\{90k*rscale\}"}
C {lab_pin.sym} 1200 -230 0 1 {name=l41 lab=MIXT}
C {lab_pin.sym} 1200 -170 0 1 {name=l42 lab=VSS}
T {4.5 R: 70 mV plateau gap, 5 sigma of detector offset} 1230 -210 0 0 0.15 0.15 {}
C {res.sym} 1200 0 0 0 {name=R6 value="\{90k*rscale\}"}
C {lab_pin.sym} 1200 -30 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1200 30 0 1 {name=l44 lab=MIXC}
T {equal to R5} 1230 -10 0 0 0.15 0.15 {}
C {capa.sym} 800 200 0 0 {name=CT value="\{0.7f*cscale\}"}
C {lab_pin.sym} 800 170 0 1 {name=l45 lab=MIXT}
C {lab_pin.sym} 800 230 0 1 {name=l46 lab=VSS}
T {with the pair's gates, tau about 15 ps} 830 190 0 0 0.15 0.15 {}
C {capa.sym} 1000 200 0 0 {name=CC value="\{0.7f*cscale\}"}
C {lab_pin.sym} 1000 170 0 1 {name=l47 lab=MIXC}
C {lab_pin.sym} 1000 230 0 1 {name=l48 lab=VSS}
T {equal to CT} 1030 190 0 0 0.15 0.15 {}
T {Crossing detector: Y rises through NPD2 once MIXC falls below MIXT} 1500 -300 0 0 0.2 0.2 {}
C {pfet.sym} 1600 -200 0 0 {name=NPD1 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 1620 -230 0 1 {name=l49 lab=MIRR}
C {lab_pin.sym} 1580 -200 0 0 {name=l50 lab=MIXT}
C {lab_pin.sym} 1620 -170 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 -200 0 1 {name=l52 lab=VDD}
T {6 fins: fast slew into Y; its Vt sets most of the timing error} 1660 -245 0 0 0.15 0.15 {}
C {pfet.sym} 2000 -200 0 0 {name=NPD2 model=pmos_rvt l=20n nfin=6}
C {lab_pin.sym} 2020 -230 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 1980 -200 0 0 {name=l54 lab=MIXC}
C {lab_pin.sym} 2020 -170 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 -200 0 1 {name=l56 lab=VDD}
T {equal to NPD1} 2060 -245 0 0 0.15 0.15 {}
C {nfet.sym} 1600 -40 0 0 {name=ND1 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 1620 -70 0 1 {name=l57 lab=MIRR}
C {lab_pin.sym} 1580 -40 0 0 {name=l58 lab=MIRR}
C {lab_pin.sym} 1620 -10 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1620 -40 0 1 {name=l60 lab=VSS}
T {3 fins: mirror settles within the edge} 1660 -85 0 0 0.15 0.15 {}
C {nfet.sym} 2000 -40 0 0 {name=ND2 model=nmos_rvt l=20n nfin=3}
C {lab_pin.sym} 2020 -70 0 1 {name=l61 lab=Y}
C {lab_pin.sym} 1980 -40 0 0 {name=l62 lab=MIRR}
C {lab_pin.sym} 2020 -10 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2020 -40 0 1 {name=l64 lab=VSS}
T {equal to ND1} 2060 -85 0 0 0.15 0.15 {}
C {capa.sym} 800 400 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 370 0 1 {name=l65 lab=AINV}
C {lab_pin.sym} 800 430 0 1 {name=l66 lab=VSS}
C {capa.sym} 950 400 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 950 370 0 1 {name=l67 lab=BINV}
C {lab_pin.sym} 950 430 0 1 {name=l68 lab=VSS}
C {capa.sym} 1100 400 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1100 370 0 1 {name=l69 lab=ABUF}
C {lab_pin.sym} 1100 430 0 1 {name=l70 lab=VSS}
C {capa.sym} 1250 400 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1250 370 0 1 {name=l71 lab=BBUF}
C {lab_pin.sym} 1250 430 0 1 {name=l72 lab=VSS}
C {capa.sym} 1400 400 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1400 370 0 1 {name=l73 lab=MIXT}
C {lab_pin.sym} 1400 430 0 1 {name=l74 lab=VSS}
C {capa.sym} 1550 400 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1550 370 0 1 {name=l75 lab=MIXC}
C {lab_pin.sym} 1550 430 0 1 {name=l76 lab=VSS}
C {capa.sym} 1700 400 0 0 {name=CW7 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 1700 370 0 1 {name=l77 lab=MIRR}
C {lab_pin.sym} 1700 430 0 1 {name=l78 lab=VSS}
