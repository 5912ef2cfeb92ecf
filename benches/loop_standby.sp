* ============================================================================
* loop_standby.sp   lock, standby and relock on transistors
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice
.include ../spice/mixbank.spice
.include ../spice/dllx4_core.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* tt lock point of the model at 1 GHz: band 3
.param fref=1e9 vstart=0.2478 refhigh=1 armcycle=2 maxstep=5p
.param standbycycle=24 releasecycle=64 cycles=100 ctlphase=0.875
.param b0=1 b1=1 b2=0 b3=0
.param period={1/fref} edge=20p armed={armcycle*period+period/8}

* The logic's controls change a divider and flop delay after a REF rise,
* taken here as T/8 (ctlphase 0.875 with REF starting high, 0.375 with it
* low). The pump returns one logic cycle after the line, as in the logic.
.param standby={standbycycle*period+ctlphase*period}
.param release={releasecycle*period+ctlphase*period}
.param rearm={release+4*period}

* ----------------------------------------------------------------------------
* Reference and controls behind 1 kOhm
* ----------------------------------------------------------------------------
vdd    vdd    0    {vdd}
vref   refs   0    pulse({vdd*refhigh} {vdd*(1-refhigh)} {period/4} {edge} {edge} {period/2-edge} {period})
rref   refs   ref  1k
varm   arms   0    pwl(0 0 {armed} 0 {armed+edge} {vdd} {standby} {vdd} {standby+edge} 0
+                      {rearm} 0 {rearm+edge} {vdd})
rarm   arms   arm  1k
ven    ens    0    pwl(0 {vdd} {standby} {vdd} {standby+edge} 0 {rearm} 0 {rearm+edge} {vdd})
ren    ens    en   1k
vcal   cals   0    pwl(0 0 {standby} 0 {standby+edge} {vdd} {release} {vdd} {release+edge} 0)
rcal   cals   calsel 1k
vlow   low    0    0
rpre   low    preset 1k
rstep  low    step   1k
vband0 band0  0    {vdd*b0}
vband1 band1  0    {vdd*b1}
vband2 band2  0    {vdd*b2}
vband3 band3  0    {vdd*b3}

* ----------------------------------------------------------------------------
* Analog core and output load
* ----------------------------------------------------------------------------
xcore  ref calsel step arm preset en band0 band1 band2 band3
+      reft capt capc vbn vbp refb a6b fbb ck4 ck4b clkout vctrl vdd 0 dllx4_core
cload  clkout 0 {20f*cscale}

* ----------------------------------------------------------------------------
* Wire load on the nets of this level
* ----------------------------------------------------------------------------
cwref   ref    0 {0.15f*wire*cscale}
cwarm   arm    0 {0.15f*wire*cscale}
cwpre   preset 0 {0.15f*wire*cscale}
cwcal   calsel 0 {0.15f*wire*cscale}
cwstep  step   0 {0.15f*wire*cscale}
cwen    en     0 {0.15f*wire*cscale}
cwb0    band0  0 {0.15f*wire*cscale}
cwb1    band1  0 {0.15f*wire*cscale}
cwb2    band2  0 {0.15f*wire*cscale}
cwb3    band3  0 {0.15f*wire*cscale}
cwreft  reft   0 {0.15f*wire*cscale}
cwcapt  capt   0 {0.15f*wire*cscale}
cwcapc  capc   0 {0.15f*wire*cscale}
cwvbn   vbn    0 {0.15f*wire*cscale}
cwvbp   vbp    0 {0.15f*wire*cscale}
cwrefb  refb   0 {0.15f*wire*cscale}
cwa6b   a6b    0 {0.15f*wire*cscale}
cwfbb   fbb    0 {0.15f*wire*cscale}
cwck4   ck4    0 {0.15f*wire*cscale}
cwck4b  ck4b   0 {0.15f*wire*cscale}
cwvctrl vctrl  0 {0.15f*wire*cscale}
cwout   clkout 0 {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v(vctrl)={vstart}
* A floating node between two off fins has no DC path at -40 C, and rshunt
* gives it 0.07 nA at 0.7 V. trtol=1 resolves each detector pulse at a 5 ps
* step, where the default moved the lock point by 1 ps.
.options method=trap rshunt=1e10 trtol=1
.save v(refb) v(fbb) v(vctrl) v(calsel)
.tran 1p {cycles*period} 0 {maxstep}

* The run goes to loop.raw as it is computed, so that its progress can be
* followed, and is loaded back for wrdata.
.control
set filetype=binary
run loop.raw
load loop.raw
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(refb) v(fbb) v(vctrl) v(calsel)
echo DECK DONE
.endc
.end
