* ============================================================================
* standby_leak.sp   VCTRL drift with the pump off and preset open
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* VCTRL starts at level and floats
.param level=0.283 stop=300n maxstep=1n

* ----------------------------------------------------------------------------
* Supply and standby controls behind 1 kOhm
* ----------------------------------------------------------------------------
vdd    vdd    0    {vdd}
vlow   low    0    0
rpre   low    preset 1k
rarm   low    arm    1k
ren    low    en     1k

* line held low as between band trials, so both taps rest
rrefb  low    refb   1k
rfbb   low    fbb    1k

* ----------------------------------------------------------------------------
* Every block on VCTRL: bias, detector, pump and filter
* ----------------------------------------------------------------------------
xbias  vctrl vdd vbn vbp vpre icp vdd 0 replicabias
xpfd   refb fbb arm up upb dn dnb vdd 0 pfd
xpump  up upb dn dnb en icp vctrl vdd 0 chargepump
xfilt  vctrl preset vpre vdd 0 loopfilter

* ----------------------------------------------------------------------------
* Line's bias load and wire load
* ----------------------------------------------------------------------------
* The line's starving gates on VBN and VBP hold no charge path to VCTRL, so
* 16 stage gates of 2 and 3 fins stand in as a capacitive load only.
cvbn   vbn    0    {16*2*0.06f*cscale}
cvbp   vbp    0    {16*3*0.06f*cscale}
cwvctrl vctrl 0    {0.15f*wire*cscale}
cwpre  preset 0    {0.15f*wire*cscale}
cwarm  arm    0    {0.15f*wire*cscale}
cwen   en     0    {0.15f*wire*cscale}
cwrefb refb   0    {0.15f*wire*cscale}
cwfbb  fbb    0    {0.15f*wire*cscale}
cwvbn  vbn    0    {0.15f*wire*cscale}
cwvbp  vbp    0    {0.15f*wire*cscale}
cwvpre vpre   0    {0.15f*wire*cscale}
cwicp  icp    0    {0.15f*wire*cscale}
cwup   up     0    {0.15f*wire*cscale}
cwupb  upb    0    {0.15f*wire*cscale}
cwdn   dn     0    {0.15f*wire*cscale}
cwdnb  dnb    0    {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------
.ic v(vctrl)={level}
.options method=trap rshunt=1e10
.tran 10p {stop} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata standby_leak.txt v(vctrl) v(vpre)
echo DECK DONE
.endc
.end
