v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phasemixer   two-input phase interpolator} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -460 0 0 {name=p1 lab=A}
C {ipin.sym} -400 -420 0 0 {name=p2 lab=B}
C {opin.sym} -400 -380 0 0 {name=p3 lab=Y}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=VSS}
T {Summing node} -400 -300 0 0 0.2 0.2 {}
T {The taps drive X directly, so their own ramps of 180 to 280 ps do the summing. X trips where the pull-downs of both inputs outweigh their pull-ups, that is at a fixed level of the mean tap voltage, which holds the weight of each input near 0.5 for separations up to 0.1 T.} -400 -270 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=NPA[125:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=VDD}
T {3 fins a unit against 2: sets the trip level where the two tap ramps weigh alike at 0.1 T} 60 -145 0 0 0.15 0.15 {}
C {nfet.sym} 0 60 0 0 {name=NNA[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=X}
C {lab_pin.sym} -20 60 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=VSS}
T {2 fins a unit, see NPA} 60 15 0 0 0.15 0.15 {}
C {pfet.sym} 400 -100 0 0 {name=NPB[125:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=X}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=B}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
T {copy of NPA} 460 -145 0 0 0.15 0.15 {}
C {nfet.sym} 400 60 0 0 {name=NNB[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 420 30 0 1 {name=l13 lab=X}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=B}
C {lab_pin.sym} 420 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l16 lab=VSS}
T {copy of NNA} 460 15 0 0 0.15 0.15 {}
T {Sizes are quoted for one unit; every device is drawn as 42 one-fin instances for each fin of its unit, as the line, so that its offsets average as the line's do.} -400 160 0 0 0.2 0.2 {}
T {Output inverter} 800 -300 0 0 0.2 0.2 {}
C {pfet.sym} 800 -100 0 0 {name=NPO[83:0] model=pmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 -130 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 780 -100 0 0 {name=l18 lab=X}
C {lab_pin.sym} 820 -70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l20 lab=VDD}
T {2 fins a unit: drives the combiner's inverter and stacks} 860 -145 0 0 0.15 0.15 {}
C {nfet.sym} 800 60 0 0 {name=NNO[83:0] model=nmos_rvt l=20n nfin=1}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 780 60 0 0 {name=l22 lab=X}
C {lab_pin.sym} 820 90 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l24 lab=VSS}
T {equal to NPO} 860 15 0 0 0.15 0.15 {}
T {Wire load} -400 240 0 0 0.2 0.2 {}
C {capa.sym} 0 340 0 0 {name=CW1 value="\{0.15f*wire*cscale\}"}
C {lab_pin.sym} 0 310 0 1 {name=l25 lab=X}
C {lab_pin.sym} 0 370 0 1 {name=l26 lab=VSS}
