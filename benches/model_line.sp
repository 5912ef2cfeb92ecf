model line stage
* ============================================================================
* model_line.sp   one line stage clocked near its delay
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice

.param band=0 vctrl=0.325 period=0.6n
.param step=3p stop=1.02n edge=15p

* ----------------------------------------------------------------------------
* Supplies, bias and band code
* ----------------------------------------------------------------------------
VDD VDD   0 {vdd}
VSS VSS   0 0
VCT VCTRL 0 {vctrl}

* bias, with ICP into the charge pump's mirror
XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias
NICP  ICP ICP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* LINT rises at P/4 and 5P/4 and falls at 3P/4. Each source is a tanh of a
* cosine behind 1 kOhm, so its edges are real and it sets no breakpoints, at
* which the kit models can stall.
.param omega={8*atan(1)/period}
.param sharpness={2.2/(omega*edge)}
BCK  CK  0 V={vdd/2}*(1+tanh({sharpness}*cos({omega}*(time-{period/2}))))
BCKB CKB 0 V={vdd/2}*(1-tanh({sharpness}*cos({omega}*(time-{period/2}))))
RCK  CK  LINT 1000
RCKB CKB LINC 1000

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------
* A stage 0 copy and a first stage drive the stage under test, which drives
* the next stage. Each tap carries a mixer input and a tap-buffer input, as A0
* to A8 and B0 to B8 do in the line. QA and QB are A0 and B0, IB and IA are
* A1 and B1, OA and OB are B2 and A2.
* The stage under test takes its edges from a stage that a starved stage
* drives, as stages 2 to 8 of the line do. Stage 1, driven by the sharper
* stage 0, ran about 1 ps faster than the inner stages in the loop deck (ff).
XD LINT LINC QB QA VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XF QB   QA   IB IA VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS IB   IA   OA OB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XN OA   OB   NA NB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage

* tap loads
XMQ QA QB MQ VDD VSS phasemixer
XMD IB IA MD VDD VSS phasemixer
XMS OB OA MS VDD VSS phasemixer
XLQA QA VDD VSS tapload
XLQB QB VDD VSS tapload
XLIA IA VDD VSS tapload
XLIB IB VDD VSS tapload
XLOA OA VDD VSS tapload
XLOB OB VDD VSS tapload
XLNA NA VDD VSS tapload
XLNB NB VDD VSS tapload

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWVCTRL VCTRL VSS {0.15f*wire*cscale}
CWVBN   VBN   VSS {0.15f*wire*cscale}
CWVBP   VBP   VSS {0.15f*wire*cscale}
CWVPRE  VPRE  VSS {0.15f*wire*cscale}
CWICP   ICP   VSS {0.15f*wire*cscale}
CWBAND0 BAND0 VSS {0.15f*wire*cscale}
CWBAND1 BAND1 VSS {0.15f*wire*cscale}
CWBAND2 BAND2 VSS {0.15f*wire*cscale}
CWBAND3 BAND3 VSS {0.15f*wire*cscale}
CWLINT  LINT  VSS {0.15f*wire*cscale}
CWLINC  LINC  VSS {0.15f*wire*cscale}
CWQA    QA    VSS {0.15f*wire*cscale}
CWQB    QB    VSS {0.15f*wire*cscale}
CWIA    IA    VSS {0.15f*wire*cscale}
CWIB    IB    VSS {0.15f*wire*cscale}
CWOA    OA    VSS {0.15f*wire*cscale}
CWOB    OB    VSS {0.15f*wire*cscale}
CWNA    NA    VSS {0.15f*wire*cscale}
CWNB    NB    VSS {0.15f*wire*cscale}
CWMQ    MQ    VSS {0.15f*wire*cscale}
CWMD    MD    VSS {0.15f*wire*cscale}
CWMS    MS    VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options method=trap rshunt=1e10
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_line.txt v(ib) v(ia) v(oa) v(ob)
echo DECK DONE
.endc
.end
