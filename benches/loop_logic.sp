* ============================================================================
* loop_logic.sp   analog top and control logic from reset to lock
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice
.include ../spice/mixbank.spice
.include ../spice/dllx4_core.spice
.include ../spice/dllx4_analog.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The run stops tail cycles after LOCKED reads 1, when CALFAIL reads 1, or
* after maxcycles cycles, whichever comes first.
.param fref=1e9 maxcycles=400 tail=24 chunk=10 resetcycles=3 maxstep=5p edge=20p
.param period={1/fref} horizon={maxcycles*period} release={4*resetcycles*period + period/8}
.param omega={8*atan(1)/period} sharpness={2.2/(omega*edge)}
.param logicdelay=40p bridgedelay=1p dacedge=20p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* VDRV feeds the reference driver and the logic's output cells, so that
* i(vdd) is the analog top's own.
VDD   VDD  0 {vdd}
VSS   VSS  0 0
VDRV  VDRV 0 {vdd}
VLOW  LOW  0 0
VHIGH HIGH 0 {vdd}

* ----------------------------------------------------------------------------
* Reference behind 1 kOhm and two kit inverters
* ----------------------------------------------------------------------------
* A tanh of a cosine sets no breakpoints; REF is high at time zero.
BREF  REFS 0 V={vdd/2}*(1+tanh({sharpness}*cos({omega}*time)))
RREF  REFS REFI 1000
ND1P  REFM REFI VDRV VDRV pmos_rvt l=20n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}
ND1N  REFM REFI VSS  VSS  nmos_rvt l=20n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}
ND2P  REF  REFM VDRV VDRV pmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
ND2N  REF  REFM VSS  VSS  nmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------
VRST  RESETN 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* ----------------------------------------------------------------------------
* Analog top and output load
* ----------------------------------------------------------------------------
XTOP  REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3 TEST0 TEST1
+     CLKOUT CLKDIV4 FBDIV EARLY HALFEARLY INWIN DUTYHI DUTYLO VDD VSS dllx4_analog
COUT  CLKOUT VSS {20f*cscale}

* ----------------------------------------------------------------------------
* Control logic in Icarus
* ----------------------------------------------------------------------------
* Flags are read at VDD/2. The register port is idle and reads STATUS
* (address 2), so that REGRDATA bit 0 is LOCKED and bit 3 CALFAIL.
ABRIDGE [CLKDIV4 RESETN EARLY HALFEARLY INWIN FBDIV DUTYHI DUTYLO
+        LOW LOW HIGH LOW LOW HIGH
+        LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW LOW]
+       [dclk drstn dearly dhalf dinwin dfbdiv dhi dlo
+        da3 da2 da1 da0 dwrite dread
+        dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] flag
.model flag adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridgedelay} fall_delay={bridgedelay}

* logicdelay stands in for the clock-to-output delay of the logic's flip-flops
ACTRL [dclk drstn dearly dhalf dinwin dfbdiv dhi dlo
+      da3 da2 da1 da0 dwrite dread
+      dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+     [dcal dstep darm dpre den db3 db2 db1 db0 dt1 dt0
+      dr15 dr14 dr13 dr12 dr11 dr10 dr9 dr8 dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0
+      ds3 ds2 ds1 ds0] control
.model control d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay={logicdelay}

* ----------------------------------------------------------------------------
* Logic outputs: bridge, then a kit-sized inverter pair each
* ----------------------------------------------------------------------------
ADRIVE [dcal dstep darm dpre den db3 db2 db1 db0 dt1 dt0]
+      [CALSELD STEPD ARMD PRESETD END BAND3D BAND2D BAND1D BAND0D TEST1D TEST0D] level
ACHECK [dr0 dr3 ds3 ds2 ds1 ds0] [LOCKP CALFAILP STATE3 STATE2 STATE1 STATE0] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={dacedge} t_fall={dacedge}

* The output cell of each control: 2-fin and 6-fin inverters, the fins of
* the kit's BUFx2
.subckt logicdriver IN OUT VDRV VSS
NAP MID IN  VDRV VDRV pmos_rvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
NAN MID IN  VSS  VSS  nmos_rvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
NBP OUT MID VDRV VDRV pmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
NBN OUT MID VSS  VSS  nmos_rvt l=20n nfin=6 asej={6 * 918e-18} adej={6 * 918e-18} psej={6 * 27e-9 + 68e-9} pdej={6 * 27e-9 + 68e-9}
CWMID MID VSS {0.15f*wire*cscale}
.ends logicdriver

XDCAL  CALSELD CALSEL VDRV VSS logicdriver
XDSTEP STEPD   STEP   VDRV VSS logicdriver
XDARM  ARMD    ARM    VDRV VSS logicdriver
XDPRE  PRESETD PRESET VDRV VSS logicdriver
XDEN   END     EN     VDRV VSS logicdriver
XDB3   BAND3D  BAND3  VDRV VSS logicdriver
XDB2   BAND2D  BAND2  VDRV VSS logicdriver
XDB1   BAND1D  BAND1  VDRV VSS logicdriver
XDB0   BAND0D  BAND0  VDRV VSS logicdriver
XDT1   TEST1D  TEST1  VDRV VSS logicdriver
XDT0   TEST0D  TEST0  VDRV VSS logicdriver

* ----------------------------------------------------------------------------
* Wire load on the nets of this level
* ----------------------------------------------------------------------------
* The top's ports, CLKOUT included, carry theirs here.
CWREFS   REFS     VSS {0.15f*wire*cscale}
CWREFI   REFI     VSS {0.15f*wire*cscale}
CWREFM   REFM     VSS {0.15f*wire*cscale}
CWRESETN RESETN   VSS {0.15f*wire*cscale}
CWLOW    LOW      VSS {0.15f*wire*cscale}
CWHIGH   HIGH     VSS {0.15f*wire*cscale}
CWCALD   CALSELD  VSS {0.15f*wire*cscale}
CWSTEPD  STEPD    VSS {0.15f*wire*cscale}
CWARMD   ARMD     VSS {0.15f*wire*cscale}
CWPRED   PRESETD  VSS {0.15f*wire*cscale}
CWEND    END      VSS {0.15f*wire*cscale}
CWB3D    BAND3D   VSS {0.15f*wire*cscale}
CWB2D    BAND2D   VSS {0.15f*wire*cscale}
CWB1D    BAND1D   VSS {0.15f*wire*cscale}
CWB0D    BAND0D   VSS {0.15f*wire*cscale}
CWT1D    TEST1D   VSS {0.15f*wire*cscale}
CWT0D    TEST0D   VSS {0.15f*wire*cscale}
CWREF    REF      VSS {0.15f*wire*cscale}
CWCAL    CALSEL   VSS {0.15f*wire*cscale}
CWSTEP   STEP     VSS {0.15f*wire*cscale}
CWARM    ARM      VSS {0.15f*wire*cscale}
CWPRE    PRESET   VSS {0.15f*wire*cscale}
CWEN     EN       VSS {0.15f*wire*cscale}
CWB3     BAND3    VSS {0.15f*wire*cscale}
CWB2     BAND2    VSS {0.15f*wire*cscale}
CWB1     BAND1    VSS {0.15f*wire*cscale}
CWB0     BAND0    VSS {0.15f*wire*cscale}
CWT1     TEST1    VSS {0.15f*wire*cscale}
CWT0     TEST0    VSS {0.15f*wire*cscale}
CWOUT    CLKOUT   VSS {0.15f*wire*cscale}
CWDIV4   CLKDIV4  VSS {0.15f*wire*cscale}
CWFBDIV  FBDIV    VSS {0.15f*wire*cscale}
CWEARLY  EARLY    VSS {0.15f*wire*cscale}
CWHALF   HALFEARLY VSS {0.15f*wire*cscale}
CWINWIN  INWIN    VSS {0.15f*wire*cscale}
CWHI     DUTYHI   VSS {0.15f*wire*cscale}
CWLO     DUTYLO   VSS {0.15f*wire*cscale}
CWLOCKP  LOCKP    VSS {0.15f*wire*cscale}
CWFAILP  CALFAILP VSS {0.15f*wire*cscale}
CWST3    STATE3   VSS {0.15f*wire*cscale}
CWST2    STATE2   VSS {0.15f*wire*cscale}
CWST1    STATE1   VSS {0.15f*wire*cscale}
CWST0    STATE0   VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* rshunt gives the nodes between two off fins a DC path, as in the loop deck.
.options method=trap rshunt=1e10 trtol=1
.save v(ref) v(clkdiv4) v(resetn) v(lockp) v(calfailp)
+     v(state3) v(state2) v(state1) v(state0)
+     v(calsel) v(step) v(arm) v(preset) v(en) v(band3) v(band2) v(band1) v(band0)
+     v(early) v(halfearly) v(inwin) v(fbdiv) v(clkout)
+     v(xtop.refb) v(xtop.fbb) v(xtop.vctrl) i(vdd)
.tran 1p {horizon} 0 {maxstep}

* The run goes on in chunks of chunk cycles, each ending with one line of
* time, LOCKED and state bits in loop_logic_progress.raw, and stops tail
* cycles after LOCKED reads 1 or as soon as CALFAIL does. A breakpoint holds
* only on vectors kept in memory, so the run writes no raw file as it goes.
.csparam runstep={chunk*period}
.csparam runend={horizon}
.csparam runtail={tail*period}
.csparam level={vdd/2}
.control
set filetype=binary
let ending = -1
let mark = runstep
stop when time > $&mark
stop when lockp > $&level
stop when calfailp > $&level
run
while 1
  let last = length(time) - 1
  let now = time[last]
  let locked = lockp[last]
  let failed = calfailp[last]
  let s3 = state3[last]
  let s2 = state2[last]
  let s1 = state1[last]
  let s0 = state0[last]
  echo $&now $&locked $&s3 $&s2 $&s1 $&s0 >> loop_logic_progress.raw
  if now >= runend * 0.999999
    break
  end
  if failed > level
    break
  end
  if ending < 0
    if locked > level
      let ending = now + runtail
    end
  end
  if ending >= 0
    if now >= ending
      break
    end
  end
  delete all
  let mark = now + runstep
  if ending >= 0
    if mark > ending
      let mark = ending
    end
  else
    stop when lockp > $&level
  end
  stop when calfailp > $&level
  stop when time > $&mark
  resume
end
set wr_singlescale
set wr_vecnames
wrdata loop_logic.txt v(ref) v(clkdiv4) v(resetn) v(lockp) v(calfailp)
+ v(state3) v(state2) v(state1) v(state0)
+ v(calsel) v(step) v(arm) v(preset) v(en) v(band3) v(band2) v(band1) v(band0)
+ v(early) v(halfearly) v(inwin) v(fbdiv) v(clkout)
+ v(xtop.refb) v(xtop.fbb) v(xtop.vctrl) i(vdd)
echo DECK DONE
.endc
.end
