model impulse sensitivity
* ============================================================================
* model_kick.sp   line stage output kicked with small charges
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice

.param band=6 vctrl=0.29279 period=0.666667n delay=166.667p
.param step=6.667p stop=15.3333n edge=15p
.param charge=0.01f width=4p span=1

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* A stage 0 copy takes LINT and LINC and drives the stage under test, which
* drives the next stage. Each tap carries a mixer input and a tap-buffer
* input, as A0 to A8 and B0 to B8 do in the line. IB is B0, OUT is A1.
.subckt stagecase LINT LINC VCTRL BAND0 BAND1 BAND2 BAND3 IB OUT VDD VSS

* bias, with ICP into the charge pump's mirror
XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias
NICP  ICP ICP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

* driver, stage under test and next stage
XD LINT LINC IB  IA VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS IB   IA   OUT OB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XN OUT  OB   NA  NB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage

* tap loads
XMD  IA  IB MD VDD VSS phasemixer
XMS  OUT OB MS VDD VSS phasemixer
XLIA IA  VDD VSS tapload
XLIB IB  VDD VSS tapload
XLOA OUT VDD VSS tapload
XLOB OB  VDD VSS tapload
XLNA NA  VDD VSS tapload
XLNB NB  VDD VSS tapload

* wire load
CWVBN  VBN  VSS {0.15f*wire*cscale}
CWVBP  VBP  VSS {0.15f*wire*cscale}
CWVPRE VPRE VSS {0.15f*wire*cscale}
CWICP  ICP  VSS {0.15f*wire*cscale}
CWIA   IA   VSS {0.15f*wire*cscale}
CWOB   OB   VSS {0.15f*wire*cscale}
CWNA   NA   VSS {0.15f*wire*cscale}
CWNB   NB   VSS {0.15f*wire*cscale}
CWMD   MD   VSS {0.15f*wire*cscale}
CWMS   MS   VSS {0.15f*wire*cscale}
.ends stagecase

* ----------------------------------------------------------------------------
* Supplies, band code and clock
* ----------------------------------------------------------------------------
VDD VDD   0 {vdd}
VSS VSS   0 0
VCT VCTRL 0 {vctrl}

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* LINT rises at P/4 + k P and falls at 3P/4 + k P. Each source is a tanh of
* a cosine behind 1 kOhm, so its edges are real and it sets no breakpoints,
* at which the kit models can stall.
.param omega={8*atan(1)/period}
.param sharpness={2.2/(omega*edge)}
BCK  CK  0 V={vdd/2}*(1+tanh({sharpness}*cos({omega}*(time-{period/2}))))
BCKB CKB 0 V={vdd/2}*(1-tanh({sharpness}*cos({omega}*(time-{period/2}))))

* ----------------------------------------------------------------------------
* Reference and kicked cases
* ----------------------------------------------------------------------------
RCKR  CK  LINTR 1000
RCKBR CKB LINCR 1000
XCASER LINTR LINCR VCTRL BAND0 BAND1 BAND2 BAND3 IBR OUTR VDD VSS stagecase

RCKK  CK  LINTK 1000
RCKBK CKB LINCK 1000
XCASEK LINTK LINCK VCTRL BAND0 BAND1 BAND2 BAND3 IBK OUTK VDD VSS stagecase

* Kicks of charge, one a cycle: first on ten rising A1 edges, from span stage
* delays before the expected input crossing to span after it, then on ten
* falling edges in the same way. Each kick is a triangle of the given width.
.param height={2*charge/width}
.param spacing={period + 2*span*delay/9}
.param rising={1.25*period + delay - span*delay}
.param falling={rising + 11.5*period}

.subckt kick NODE at=0
IKICK 0 NODE pwl(0 0 {at-width/2} 0 {at} {height} {at+width/2} 0)
.ends kick

XKR0 OUTK kick at={rising+0*spacing}
XKR1 OUTK kick at={rising+1*spacing}
XKR2 OUTK kick at={rising+2*spacing}
XKR3 OUTK kick at={rising+3*spacing}
XKR4 OUTK kick at={rising+4*spacing}
XKR5 OUTK kick at={rising+5*spacing}
XKR6 OUTK kick at={rising+6*spacing}
XKR7 OUTK kick at={rising+7*spacing}
XKR8 OUTK kick at={rising+8*spacing}
XKR9 OUTK kick at={rising+9*spacing}

XKF0 OUTK kick at={falling+0*spacing}
XKF1 OUTK kick at={falling+1*spacing}
XKF2 OUTK kick at={falling+2*spacing}
XKF3 OUTK kick at={falling+3*spacing}
XKF4 OUTK kick at={falling+4*spacing}
XKF5 OUTK kick at={falling+5*spacing}
XKF6 OUTK kick at={falling+6*spacing}
XKF7 OUTK kick at={falling+7*spacing}
XKF8 OUTK kick at={falling+8*spacing}
XKF9 OUTK kick at={falling+9*spacing}

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWVCTRL VCTRL VSS {0.15f*wire*cscale}
CWBAND0 BAND0 VSS {0.15f*wire*cscale}
CWBAND1 BAND1 VSS {0.15f*wire*cscale}
CWBAND2 BAND2 VSS {0.15f*wire*cscale}
CWBAND3 BAND3 VSS {0.15f*wire*cscale}
CWCK    CK    VSS {0.15f*wire*cscale}
CWCKB   CKB   VSS {0.15f*wire*cscale}
CWLINTR LINTR VSS {0.15f*wire*cscale}
CWLINCR LINCR VSS {0.15f*wire*cscale}
CWLINTK LINTK VSS {0.15f*wire*cscale}
CWLINCK LINCK VSS {0.15f*wire*cscale}
CWIBR   IBR   VSS {0.15f*wire*cscale}
CWIBK   IBK   VSS {0.15f*wire*cscale}
CWOUTR  OUTR  VSS {0.15f*wire*cscale}
CWOUTK  OUTK  VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options method=trap rshunt=1e10
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_kick.txt v(ibr) v(outr) v(outk)
echo DECK DONE
.endc
.end
