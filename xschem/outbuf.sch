v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf   tapered inverter chain into 20 fF} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=CK4}
C {opin.sym} -400 -420 0 0 {name=p2 lab=CLKOUT}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
T {Inverter chain} -400 -300 0 0 0.2 0.2 {}
T {The rising path's PMOS-driven delay lies in stages 2 and 4, the falling path's in stages 1 and 3. The sizes keep these shares alike, so rise against fall holds as the PMOS to NMOS strength moves with the corner.} -400 -270 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK4}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: the wire of S1 is a small share of what it drives, so a doubled wire moves rise and fall alike} 60 -45 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=N1 model=nmos_rvt l=20n nfin=2}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=S1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=CK4}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {equal to NP1} 60 115 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=NP2 model=pmos_rvt l=20n nfin=5}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=S2}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {5 fins: with NP1 at 2 the PMOS-driven delay splits alike between the two paths, so rise against fall holds over the corners} 460 -45 0 0 0.15 0.15 {}
C {nfet.sym} 400 160 0 0 {name=N2 model=nmos_rvt l=20n nfin=8}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=S2}
C {lab_pin.sym} 380 160 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l16 lab=VSS}
T {8 fins against 5: sets rise against fall, about 2 ps a fin} 460 115 0 0 0.15 0.15 {}
C {pfet.sym} 800 0 0 0 {name=NP3 model=pmos_rvt l=20n nfin=12}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=S3}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=S2}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VDD}
T {12 fins, taper 3} 860 -45 0 0 0.15 0.15 {}
C {nfet.sym} 800 160 0 0 {name=N3 model=nmos_rvt l=20n nfin=12}
C {lab_pin.sym} 820 130 0 1 {name=l21 lab=S3}
C {lab_pin.sym} 780 160 0 0 {name=l22 lab=S2}
C {lab_pin.sym} 820 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 160 0 1 {name=l24 lab=VSS}
T {equal to NP3} 860 115 0 0 0.15 0.15 {}
C {pfet.sym} 1200 0 0 0 {name=NP4 model=pmos_rvt l=20n nfin=46}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=CLKOUT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=S3}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=VDD}
T {46 fins: the rising edge into 20 fF; 2 fins over 44 take about 0.6 ps off rise against fall at ss} 1260 -45 0 0 0.15 0.15 {}
C {nfet.sym} 1200 160 0 0 {name=N4 model=nmos_rvt l=20n nfin=34}
C {lab_pin.sym} 1220 130 0 1 {name=l29 lab=CLKOUT}
C {lab_pin.sym} 1180 160 0 0 {name=l30 lab=S3}
C {lab_pin.sym} 1220 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l32 lab=VSS}
T {34 fins against 46: falls as fast as CLKOUT rises} 1260 115 0 0 0.15 0.15 {}
T {Wire load} -400 300 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l33 lab=S1}
C {lab_pin.sym} 0 430 0 1 {name=l34 lab=VSS}
C {capa.sym} 400 400 0 0 {name=CW2 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 400 370 0 1 {name=l35 lab=S2}
C {lab_pin.sym} 400 430 0 1 {name=l36 lab=VSS}
C {capa.sym} 800 400 0 0 {name=CW3 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 800 370 0 1 {name=l37 lab=S3}
C {lab_pin.sym} 800 430 0 1 {name=l38 lab=VSS}
