tuning stage cases
* ============================================================================
* tuning_stage.sp   one line stage at four VCTRL levels in one band
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice

.param band=4 vctrl1=0.20 vctrl2=0.305 vctrl3=0.345 vctrl4=0.45
.param period=2.24n duty=0.5 launch=30p edge=15p stop=560p step=5p

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------
* A stage 0 copy takes LINT and LINC and drives the stage under test, which
* drives the next stage. Each tap carries a mixer input and a tap-buffer
* input, as A0 to A8 and B0 to B8 do in the line. IN is A0 and OUT is A1,
* both in phase with LINT.
.subckt stagecase LINT LINC VCTRL BAND0 BAND1 BAND2 BAND3 IN OUT VDD VSS

* bias, with ICP into the charge pump's mirror
XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias
NICP  ICP ICP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

* driver, stage under test and next stage
XD LINT LINC INB IN   VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS INB  IN   OUT OUTB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XN OUT  OUTB NA  NB   VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage

* tap loads
XMD IN  INB  MD VDD VSS phasemixer
XMS OUT OUTB MS VDD VSS phasemixer
XLIN  IN   VDD VSS tapload
XLINB INB  VDD VSS tapload
XLOUT OUT  VDD VSS tapload
XLOB  OUTB VDD VSS tapload
XLNA  NA   VDD VSS tapload
XLNB  NB   VDD VSS tapload

* wire load
CWVBN  VBN  VSS {0.15f*wire*cscale}
CWVBP  VBP  VSS {0.15f*wire*cscale}
CWVPRE VPRE VSS {0.15f*wire*cscale}
CWICP  ICP  VSS {0.15f*wire*cscale}
CWINB  INB  VSS {0.15f*wire*cscale}
CWOUTB OUTB VSS {0.15f*wire*cscale}
CWNA   NA   VSS {0.15f*wire*cscale}
CWNB   NB   VSS {0.15f*wire*cscale}
CWMD   MD   VSS {0.15f*wire*cscale}
CWMS   MS   VSS {0.15f*wire*cscale}
.ends stagecase

* ----------------------------------------------------------------------------
* Supplies, band code and clock
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* LINT rises at launch + k period, high for duty of each period. Each source
* is a tanh of a cosine behind 1 kOhm, so its edges are real and it sets no
* breakpoints, at which the kit models can stall.
.param omega={8*atan(1)/period}
.param centre={launch + duty*period/2}
.param threshold={cos(4*atan(1)*duty)}
.param sharpness={2.2/(omega*sin(4*atan(1)*duty)*edge)}
BCK  CK  0 V={vdd/2}*(1+tanh({sharpness}*(cos({omega}*(time-{centre}))-({threshold}))))
BCKB CKB 0 V={vdd/2}*(1-tanh({sharpness}*(cos({omega}*(time-{centre}))-({threshold}))))

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------
VCT1  VCTRL1 0 {vctrl1}
RCK1  CK  LINT1 1000
RCKB1 CKB LINC1 1000
XCASE1 LINT1 LINC1 VCTRL1 BAND0 BAND1 BAND2 BAND3 IN1 OUT1 VDD VSS stagecase

VCT2  VCTRL2 0 {vctrl2}
RCK2  CK  LINT2 1000
RCKB2 CKB LINC2 1000
XCASE2 LINT2 LINC2 VCTRL2 BAND0 BAND1 BAND2 BAND3 IN2 OUT2 VDD VSS stagecase

VCT3  VCTRL3 0 {vctrl3}
RCK3  CK  LINT3 1000
RCKB3 CKB LINC3 1000
XCASE3 LINT3 LINC3 VCTRL3 BAND0 BAND1 BAND2 BAND3 IN3 OUT3 VDD VSS stagecase

VCT4  VCTRL4 0 {vctrl4}
RCK4  CK  LINT4 1000
RCKB4 CKB LINC4 1000
XCASE4 LINT4 LINC4 VCTRL4 BAND0 BAND1 BAND2 BAND3 IN4 OUT4 VDD VSS stagecase

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWBAND0  BAND0  VSS {0.15f*wire*cscale}
CWBAND1  BAND1  VSS {0.15f*wire*cscale}
CWBAND2  BAND2  VSS {0.15f*wire*cscale}
CWBAND3  BAND3  VSS {0.15f*wire*cscale}
CWCK     CK     VSS {0.15f*wire*cscale}
CWCKB    CKB    VSS {0.15f*wire*cscale}
CWVCTRL1 VCTRL1 VSS {0.15f*wire*cscale}
CWVCTRL2 VCTRL2 VSS {0.15f*wire*cscale}
CWVCTRL3 VCTRL3 VSS {0.15f*wire*cscale}
CWVCTRL4 VCTRL4 VSS {0.15f*wire*cscale}
CWLINT1  LINT1  VSS {0.15f*wire*cscale}
CWLINT2  LINT2  VSS {0.15f*wire*cscale}
CWLINT3  LINT3  VSS {0.15f*wire*cscale}
CWLINT4  LINT4  VSS {0.15f*wire*cscale}
CWLINC1  LINC1  VSS {0.15f*wire*cscale}
CWLINC2  LINC2  VSS {0.15f*wire*cscale}
CWLINC3  LINC3  VSS {0.15f*wire*cscale}
CWLINC4  LINC4  VSS {0.15f*wire*cscale}
CWIN1    IN1    VSS {0.15f*wire*cscale}
CWIN2    IN2    VSS {0.15f*wire*cscale}
CWIN3    IN3    VSS {0.15f*wire*cscale}
CWIN4    IN4    VSS {0.15f*wire*cscale}
CWOUT1   OUT1   VSS {0.15f*wire*cscale}
CWOUT2   OUT2   VSS {0.15f*wire*cscale}
CWOUT3   OUT3   VSS {0.15f*wire*cscale}
CWOUT4   OUT4   VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options method=trap
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata tuning_stage.txt v(in1) v(out1) v(in2) v(out2) v(in3) v(out3) v(in4) v(out4)
echo DECK DONE
.endc
.end
