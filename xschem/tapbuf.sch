v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapbuf   matched two-inverter tap buffer} -400 -600 0 0 0.4 0.4 {}
T {Sizes are quoted for one unit; every device is drawn as 42 one-fin instances for each fin of its unit, as the line.} -400 -560 0 0 0.2 0.2 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -420 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -380 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VSS}
T {One cell buffers A0, A6, A8 and CAPTURE and loads every other tap, so the detector and sampler see equal edges} -400 -300 0 0 0.2 0.2 {}
C {pfet.sym} 0 0 0 0 {name=NP1[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=S1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins a unit: a light load on the tap} 60 -45 0 0 0.15 0.15 {}
C {nfet.sym} 0 160 0 0 {name=N1[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=S1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=VSS}
T {equal to NP1} 60 115 0 0 0.15 0.15 {}
C {pfet.sym} 400 0 0 0 {name=NP2[167:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=S1}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {4 fins a unit: drives the detector and the sampler} 460 -45 0 0 0.15 0.15 {}
C {nfet.sym} 400 160 0 0 {name=N2[167:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 130 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 160 0 0 {name=l14 lab=S1}
C {lab_pin.sym} 420 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l16 lab=VSS}
T {equal to NP2} 460 115 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 370 0 1 {name=l33 lab=S1}
C {lab_pin.sym} 0 430 0 1 {name=l34 lab=VSS}
