model detector and sampler
* ============================================================================
* model_detector.sp   detector, pump and lock sampler over FB offsets
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice

.param band=4 vctrl=0.325 period=0.5n edge=15p step=2p
.param arming=2 first=-35p shift=5p offsets=15

* ----------------------------------------------------------------------------
* Supplies, bias and band code
* ----------------------------------------------------------------------------
VDD VDD   0 {vdd}
VEN EN    0 {vdd}
VCT VCTRL 0 {vctrl}

XBIAS VCTRL EN VBN VBP VPRE ICP VDD 0 replicabias

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* ----------------------------------------------------------------------------
* REF and FB
* ----------------------------------------------------------------------------
* REF rises at k period. FB follows it for the arming cycles and then steps
* from first to first + (offsets - 1) shift about REF, one shift a cycle.
VR   RS  0   pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period} {arming+offsets})
VRC  RSC 0   pulse({vdd} 0 {period-edge/2} {edge} {edge} {period/2-edge} {period} {arming+offsets})
RR   RS  RL  1000
RRC  RSC RLC 1000

VF1  FS  FS2 pulse(0 {vdd} {period-edge/2} {edge} {edge} {period/2-edge} {period} {arming})
VF2  FS2 0   pulse(0 {vdd} {(arming+1)*period+first-edge/2} {edge} {edge} {period/2-edge} {period+shift} {offsets})
VFC1 FSC FSC2 pulse({vdd} 0 {period-edge/2} {edge} {edge} {period/2-edge} {period} {arming})
VFC2 FSC2 0  pulse(0 {-vdd} {(arming+1)*period+first-edge/2} {edge} {edge} {period/2-edge} {period+shift} {offsets})
RF   FS  FL  1000
RFC  FSC FLC 1000

* ----------------------------------------------------------------------------
* Stages and taps
* ----------------------------------------------------------------------------
* Tap B of a stage has the polarity of its A input, as tap A0 of the line
* has LINT's. CAPTURE and A6B take their own buffers of the same taps.
XRS       RL  RLC RA RB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD 0 delaystage
XRTA      RA  RQA     VDD 0 tapbuf
XRREFB    RB  REFB    VDD 0 tapbuf
XRCAPTURE RB  CAPTURE VDD 0 tapbuf

XFS       FL  FLC FA FB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD 0 delaystage
XFTA      FA  FQA     VDD 0 tapbuf
XFFBB     FB  FBB     VDD 0 tapbuf
XFA6B     FB  A6B     VDD 0 tapbuf

* ----------------------------------------------------------------------------
* Detector, pump and sampler
* ----------------------------------------------------------------------------
* ARM rises a quarter period before the first REF edge after arming.
VARM  ARMS 0 pwl(0 0 {(arming-0.25)*period} 0 {(arming-0.25)*period+edge} {vdd})
RARM  ARMS ARM 1000

XPFD    REFB FBB ARM UP UPB DN DNB VDD 0 pfd
XPUMP   UP UPB DN DNB EN ICP PUMPOUT VDD 0 chargepump
XSAMPLE REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD 0 locksampler

* pump output held at VCTRL
VOUT HOLD 0       {vctrl}
ROUT HOLD PUMPOUT 10

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWEN        EN        0 {0.15f*wire*cscale}
CWBAND0     BAND0     0 {0.15f*wire*cscale}
CWBAND1     BAND1     0 {0.15f*wire*cscale}
CWBAND2     BAND2     0 {0.15f*wire*cscale}
CWBAND3     BAND3     0 {0.15f*wire*cscale}
CWICP       ICP       0 {0.15f*wire*cscale}
CWVBN       VBN       0 {0.15f*wire*cscale}
CWVBP       VBP       0 {0.15f*wire*cscale}
CWVPRE      VPRE      0 {0.15f*wire*cscale}
CWVCTRL     VCTRL     0 {0.15f*wire*cscale}
CWRL        RL        0 {0.15f*wire*cscale}
CWRLC       RLC       0 {0.15f*wire*cscale}
CWRA        RA        0 {0.15f*wire*cscale}
CWRB        RB        0 {0.15f*wire*cscale}
CWRQA       RQA       0 {0.15f*wire*cscale}
CWREFB      REFB      0 {0.15f*wire*cscale}
CWCAPTURE   CAPTURE   0 {0.15f*wire*cscale}
CWFL        FL        0 {0.15f*wire*cscale}
CWFLC       FLC       0 {0.15f*wire*cscale}
CWFA        FA        0 {0.15f*wire*cscale}
CWFB        FB        0 {0.15f*wire*cscale}
CWFQA       FQA       0 {0.15f*wire*cscale}
CWFBB       FBB       0 {0.15f*wire*cscale}
CWA6B       A6B       0 {0.15f*wire*cscale}
CWUP        UP        0 {0.15f*wire*cscale}
CWUPB       UPB       0 {0.15f*wire*cscale}
CWDN        DN        0 {0.15f*wire*cscale}
CWDNB       DNB       0 {0.15f*wire*cscale}
CWARM       ARM       0 {0.15f*wire*cscale}
CWPUMPOUT   PUMPOUT   0 {0.15f*wire*cscale}
CWEARLY     EARLY     0 {0.15f*wire*cscale}
CWHALFEARLY HALFEARLY 0 {0.15f*wire*cscale}
CWINWIN     INWIN     0 {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.options method=trap rshunt=1e10
.tran {step} {(arming+offsets+1)*period} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata model_detector.txt v(rb) v(fb) v(upb) v(dn) v(early) v(inwin)
echo DECK DONE
.endc
.end
