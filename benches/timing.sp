* ============================================================================
* timing.sp   lock sampler window and step capture
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include pump_rail.sp

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------
* Two settling cycles, then the window sweep with one FB pulse a cycle, each
* one sweep step later against REF, then the step trials. A trial is two
* cycles, the CAPTURE edge in the first and the held outputs read in the
* second, with FB and A6 stepping 0, +1, -1, +2, -2 ... sweep steps from
* CAPTURE, so that every trial flips the held value.
.param period=0.5n first=0.6n sweep=3p windows=23 trials=7 maxstep=5p
.param edge=20p high=0.2n settle=2
.param reach={(windows-1)/2*sweep} steps={first+(settle+windows)*period}
.param stop={steps+2*(2*trials+1)*period}

* ----------------------------------------------------------------------------
* Sources, falling pulses that the starved rails turn into rising taps
* ----------------------------------------------------------------------------
vdd     vdd  0   {vdd}
ven     en   0   {vdd}

* REF through the settling cycles and the window sweep
vref    refs 0   pulse({vdd} 0 {first} {edge} {edge} {high-edge} {period} {settle+windows})

* FB through the window sweep, then late and early trials
vfbwin  fbs  fbw pulse(0 {-vdd} {first+settle*period-reach} {edge} {edge} {high-edge} {period+sweep} {windows})
vfblate fbw  fbl pulse(0 {-vdd} {steps+2*period+sweep} {edge} {edge} {high-edge} {4*period+sweep} {trials})
vfbsoon fbl  fbe pulse(0 {-vdd} {steps} {edge} {edge} {high-edge} {4*period-sweep} {trials+1})
vfbhigh fbe  0   {vdd}

* A6 with FB in the trials
vhalflate halfs halfl pulse(0 {-vdd} {steps+2*period+sweep} {edge} {edge} {high-edge} {4*period+sweep} {trials})
vhalfsoon halfl halfe pulse(0 {-vdd} {steps} {edge} {edge} {high-edge} {4*period-sweep} {trials+1})
vhalfhigh halfe 0     {vdd}

* CAPTURE at the start of each trial
vcap    caps 0   pulse({vdd} 0 {steps} {edge} {edge} {high-edge} {2*period} {2*trials+1})

* ----------------------------------------------------------------------------
* Starved rails at VPRE through tap buffers, as in the line
* ----------------------------------------------------------------------------
xref    refs  refb    vdd 0 stagerail
xfb     fbs   fbb     vdd 0 stagerail
xhalf   halfs a6b     vdd 0 stagerail
xcap    caps  capture vdd 0 stagerail

* ----------------------------------------------------------------------------
* Sampler and its loads
* ----------------------------------------------------------------------------
xsamp   refb capture fbb a6b early halfearly inwin vdd 0 locksampler

* the detector's inputs on REFB and FBB, the logic's synchronisers on the outputs
xlref   refb      refbq  vdd 0 tapbuf
xlfb    fbb       fbbq   vdd 0 tapbuf
xlearly early     earlyq vdd 0 tapbuf
xlhalf  halfearly halfq  vdd 0 tapbuf
xlwin   inwin     inwinq vdd 0 tapbuf

* wire load
cwrefb  refb      0 {0.15f*wire*cscale}
cwfbb   fbb       0 {0.15f*wire*cscale}
cwa6b   a6b       0 {0.15f*wire*cscale}
cwcap   capture   0 {0.15f*wire*cscale}
cwearly early     0 {0.15f*wire*cscale}
cwhalf  halfearly 0 {0.15f*wire*cscale}
cwwin   inwin     0 {0.15f*wire*cscale}
cwlref  refbq     0 {0.15f*wire*cscale}
cwlfb   fbbq      0 {0.15f*wire*cscale}
cwlear  earlyq    0 {0.15f*wire*cscale}
cwlhalf halfq     0 {0.15f*wire*cscale}
cwlwin  inwinq    0 {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
* A floating node between two off fins has no DC path at -40 C, and rshunt
* gives it 0.07 nA at 0.7 V.
.options method=trap rshunt=1e10
.tran 1p {stop} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(refb) v(fbb) v(a6b) v(capture) v(early) v(halfearly) v(inwin)
echo DECK DONE
.endc
.end
