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
C {iopin.sym} -600 -600 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -560 0 0 {name=p7 lab=VSS}
C {res.sym} -300 -400 0 0 {name=RVBN value="\{2k*rscale\}"}
C {lab_pin.sym} -300 -430 0 1 {name=l1 lab=VCTRL}
C {lab_pin.sym} -300 -370 0 1 {name=l2 lab=VBN}
T {VBN is VCTRL; isolates the filter from the gate kickback} -260 -440 0 0 0.15 0.15 {}
T {replica rail} -40 -820 0 0 0.3 0.3 {}
C {pfet.sym} 0 -700 0 0 {name=NRP model=pmos_slvt l=40n nfin=5}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=RP}
C {lab_pin.sym} -20 -700 0 0 {name=l4 lab=VBP}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -700 0 1 {name=l6 lab=VDD}
T {copy of the starving PMOS} 60 -740 0 0 0.15 0.15 {}
C {pfet.sym} 0 -560 0 0 {name=NRPS model=pmos_slvt l=20n nfin=3}
C {lab_pin.sym} 20 -590 0 1 {name=l7 lab=M}
C {lab_pin.sym} -20 -560 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 -530 0 1 {name=l9 lab=RP}
C {lab_pin.sym} 20 -560 0 1 {name=l10 lab=VDD}
T {copy of the rail switch, on} 60 -600 0 0 0.15 0.15 {}
C {nfet.sym} 0 -420 0 0 {name=NRNS model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 20 -450 0 1 {name=l11 lab=M}
C {lab_pin.sym} -20 -420 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 20 -390 0 1 {name=l13 lab=RN}
C {lab_pin.sym} 20 -420 0 1 {name=l14 lab=VSS}
T {copy of the rail switch; EN low cuts the replica and VBP rises to VDD} 60 -460 0 0 0.15 0.15 {}
C {nfet.sym} 0 -280 0 0 {name=NRN model=nmos_slvt l=40n nfin=3}
C {lab_pin.sym} 20 -310 0 1 {name=l15 lab=RN}
C {lab_pin.sym} -20 -280 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 20 -250 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 -280 0 1 {name=l18 lab=VSS}
T {copy of the starving NMOS} 60 -320 0 0 0.15 0.15 {}
T {amplifier: holds M at VDD/2, the rail's mid-swing} 560 -820 0 0 0.3 0.3 {}
C {res.sym} 600 -700 0 0 {name=RD1 value="\{200k*rscale\}"}
C {lab_pin.sym} 600 -730 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 600 -670 0 1 {name=l20 lab=REF}
T {divider for VDD/2} 640 -740 0 0 0.15 0.15 {}
C {res.sym} 600 -560 0 0 {name=RD2 value="\{200k*rscale\}"}
C {lab_pin.sym} 600 -590 0 1 {name=l21 lab=REF}
C {lab_pin.sym} 600 -530 0 1 {name=l22 lab=VSS}
C {pfet.sym} 900 -700 0 0 {name=NA3 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 920 -730 0 1 {name=l23 lab=D1}
C {lab_pin.sym} 880 -700 0 0 {name=l24 lab=D1}
C {lab_pin.sym} 920 -670 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 920 -700 0 1 {name=l26 lab=VDD}
T {mirror load} 960 -740 0 0 0.15 0.15 {}
C {pfet.sym} 1300 -700 0 0 {name=NA4 model=pmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1320 -730 0 1 {name=l27 lab=VBP}
C {lab_pin.sym} 1280 -700 0 0 {name=l28 lab=D1}
C {lab_pin.sym} 1320 -670 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1320 -700 0 1 {name=l30 lab=VDD}
T {mirror load, drives VBP} 1360 -740 0 0 0.15 0.15 {}
C {nfet.sym} 900 -500 0 0 {name=NA1 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 920 -530 0 1 {name=l31 lab=D1}
C {lab_pin.sym} 880 -500 0 0 {name=l32 lab=M}
C {lab_pin.sym} 920 -470 0 1 {name=l33 lab=T}
C {lab_pin.sym} 920 -500 0 1 {name=l34 lab=VSS}
T {input pair, 2x min length for offset} 960 -540 0 0 0.15 0.15 {}
C {nfet.sym} 1300 -500 0 0 {name=NA2 model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1320 -530 0 1 {name=l35 lab=VBP}
C {lab_pin.sym} 1280 -500 0 0 {name=l36 lab=REF}
C {lab_pin.sym} 1320 -470 0 1 {name=l37 lab=T}
C {lab_pin.sym} 1320 -500 0 1 {name=l38 lab=VSS}
T {M high raises VBP} 1360 -540 0 0 0.15 0.15 {}
C {nfet.sym} 1100 -320 0 0 {name=NAT model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 1120 -350 0 1 {name=l39 lab=T}
C {lab_pin.sym} 1080 -320 0 0 {name=l40 lab=VPRE}
C {lab_pin.sym} 1120 -290 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1120 -320 0 1 {name=l42 lab=VSS}
T {tail, mirrors the VPRE diode current} 1160 -360 0 0 0.15 0.15 {}
C {capa.sym} 1600 -620 0 0 {name=CC value="\{20f*cscale\}"}
C {lab_pin.sym} 1600 -650 0 1 {name=l43 lab=VBP}
C {lab_pin.sym} 1600 -590 0 1 {name=l44 lab=VSS}
T {dominant pole; holds VBP against the rails' kickback} 1640 -660 0 0 0.15 0.15 {}
T {preset level} -40 -120 0 0 0.3 0.3 {}
C {res.sym} 0 0 0 0 {name=RPRE value="\{20k*rscale\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l46 lab=VPRE}
T {sets about 8 uA a fin in the diode} 40 -40 0 0 0.15 0.15 {}
C {nfet.sym} -20 160 0 0 {name=NPRE model=nmos_slvt l=40n nfin=2}
C {lab_pin.sym} 0 130 0 1 {name=l47 lab=VPRE}
C {lab_pin.sym} -40 160 0 0 {name=l48 lab=VPRE}
C {lab_pin.sym} 0 190 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 0 160 0 1 {name=l50 lab=VSS}
T {diode copy of the starving NMOS: VPRE at a fixed overdrive} 40 120 0 0 0.15 0.15 {}
C {capa.sym} 0 420 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 390 0 1 {name=l51 lab=RP}
C {lab_pin.sym} 0 450 0 1 {name=l52 lab=VSS}
C {capa.sym} 120 420 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 120 390 0 1 {name=l53 lab=M}
C {lab_pin.sym} 120 450 0 1 {name=l54 lab=VSS}
C {capa.sym} 240 420 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 240 390 0 1 {name=l55 lab=RN}
C {lab_pin.sym} 240 450 0 1 {name=l56 lab=VSS}
C {capa.sym} 360 420 0 0 {name=CW4 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 360 390 0 1 {name=l57 lab=REF}
C {lab_pin.sym} 360 450 0 1 {name=l58 lab=VSS}
C {capa.sym} 480 420 0 0 {name=CW5 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 480 390 0 1 {name=l59 lab=D1}
C {lab_pin.sym} 480 450 0 1 {name=l60 lab=VSS}
C {capa.sym} 600 420 0 0 {name=CW6 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 600 390 0 1 {name=l61 lab=T}
C {lab_pin.sym} 600 450 0 1 {name=l62 lab=VSS}
T {wire load, 0.15 fF on each local net} 0 340 0 0 0.15 0.15 {}
