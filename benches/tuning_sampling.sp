tuning sampling step
* ============================================================================
* tuning_sampling.sp   one calibration step through the line to EARLY
* ============================================================================
.include ../build/deck/header.spice
.include ../build/deck/cells.spice
.include ../spice/delayline.spice

.param vctrl=0.26502 band=3
.param period=1n launch=0.2n lead=0.15 edge=15p stop=1.6n step=4p gmin_steps=1

.csparam gmin_steps={gmin_steps}

* ----------------------------------------------------------------------------
* Logic input
* ----------------------------------------------------------------------------
* REFT and the sampler's outputs drive unscaled logic, the divider's 2-fin
* clock inverter and the logic's synchronisers, so they take a 2-fin inverter
* and not the line's tapload, which is scaled with the line.
.subckt logicload IN VDD VSS
NP1 S1 IN VDD VDD pmos_rvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
NN1 S1 IN VSS VSS nmos_rvt l=20n nfin=2 asej={2 * 918e-18} adej={2 * 918e-18} psej={2 * 27e-9 + 68e-9} pdej={2 * 27e-9 + 68e-9}
CWS1 S1 VSS {0.15f*wire*cscale}
.ends logicload

* ----------------------------------------------------------------------------
* Supplies, bias and band code
* ----------------------------------------------------------------------------
VDD VDD 0 {vdd}
VSS VSS 0 0

VCT   VCTRL 0 {vctrl}
XBIAS VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias
NICP  ICP ICP VDD VDD pmos_slvt l=40n nfin=3 asej={3 * 918e-18} adej={3 * 918e-18} psej={3 * 27e-9 + 68e-9} pdej={3 * 27e-9 + 68e-9}

VBAND0 BAND0 0 {vdd*(band - 2*floor(band/2))}
VBAND1 BAND1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
VBAND2 BAND2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
VBAND3 BAND3 0 {vdd*(floor(band/8) - 2*floor(band/16))}

* ----------------------------------------------------------------------------
* REF, STEP and CALSEL
* ----------------------------------------------------------------------------
* REF rises at launch + k period. STEP rises lead periods ahead of the
* launching REF edge. Both are tanh sources behind 1 kOhm, which set no
* breakpoints.
.param omega={8*atan(1)/period}
.param centre={launch + period/4}
.param sharpness={2.2/(omega*edge)}
.param rise={launch - lead*period}
BREF  REFS  0 V={vdd/2}*(1+tanh({sharpness}*cos({omega}*(time-{centre}))))
RREF  REFS  REF 1000
BSTEP STEPS 0 V={vdd/2}*(1+tanh((time-{rise})/{edge/2}))
RSTEP STEPS STEP 1000
VCAL  CALS  0 {vdd}
RCAL  CALS  CALSEL 1000

* ----------------------------------------------------------------------------
* Split, line, capture path and sampler
* ----------------------------------------------------------------------------
XSPLIT  REF CALSEL STEP REFT LINT LINC CAPT CAPC VDD VSS refsplit
XLINE   LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+       A0 A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 REFB A6B FBB VDD VSS delayline
XCAP    CAPT CAPC VBN VBP BAND0 BAND1 BAND2 BAND3 CAPTURE VDD VSS capturepath
XSAMPLE REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD VSS locksampler

* The two sampled taps carry their mixers. The other taps lack theirs, which
* shortens the line but not the flip, as each trial measures its own delay.
XMIX6 A6 B2 Y6 VDD VSS phasemixer
XMIX8 A8 B4 Y8 VDD VSS phasemixer

* logic and divider inputs
XLREFT      REFT      VDD VSS logicload
XLEARLY     EARLY     VDD VSS logicload
XLHALFEARLY HALFEARLY VDD VSS logicload
XLINWIN     INWIN     VDD VSS logicload

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
CWVCTRL     VCTRL     VSS {0.15f*wire*cscale}
CWVBN       VBN       VSS {0.15f*wire*cscale}
CWVBP       VBP       VSS {0.15f*wire*cscale}
CWVPRE      VPRE      VSS {0.15f*wire*cscale}
CWICP       ICP       VSS {0.15f*wire*cscale}
CWBAND0     BAND0     VSS {0.15f*wire*cscale}
CWBAND1     BAND1     VSS {0.15f*wire*cscale}
CWBAND2     BAND2     VSS {0.15f*wire*cscale}
CWBAND3     BAND3     VSS {0.15f*wire*cscale}
CWREFS      REFS      VSS {0.15f*wire*cscale}
CWSTEPS     STEPS     VSS {0.15f*wire*cscale}
CWCALS      CALS      VSS {0.15f*wire*cscale}
CWREF       REF       VSS {0.15f*wire*cscale}
CWCALSEL    CALSEL    VSS {0.15f*wire*cscale}
CWSTEP      STEP      VSS {0.15f*wire*cscale}
CWREFT      REFT      VSS {0.15f*wire*cscale}
CWEARLY     EARLY     VSS {0.15f*wire*cscale}
CWHALFEARLY HALFEARLY VSS {0.15f*wire*cscale}
CWINWIN     INWIN     VSS {0.15f*wire*cscale}
CWY6        Y6        VSS {0.15f*wire*cscale}
CWY8        Y8        VSS {0.15f*wire*cscale}
CWLINT      LINT      VSS {0.15f*wire*cscale}
CWLINC      LINC      VSS {0.15f*wire*cscale}
CWA0        A0        VSS {0.15f*wire*cscale}
CWA1        A1        VSS {0.15f*wire*cscale}
CWA2        A2        VSS {0.15f*wire*cscale}
CWA3        A3        VSS {0.15f*wire*cscale}
CWA4        A4        VSS {0.15f*wire*cscale}
CWA5        A5        VSS {0.15f*wire*cscale}
CWA6        A6        VSS {0.15f*wire*cscale}
CWA7        A7        VSS {0.15f*wire*cscale}
CWA8        A8        VSS {0.15f*wire*cscale}
CWB1        B1        VSS {0.15f*wire*cscale}
CWB2        B2        VSS {0.15f*wire*cscale}
CWB3        B3        VSS {0.15f*wire*cscale}
CWB4        B4        VSS {0.15f*wire*cscale}
CWB5        B5        VSS {0.15f*wire*cscale}
CWB6        B6        VSS {0.15f*wire*cscale}
CWB7        B7        VSS {0.15f*wire*cscale}
CWB8        B8        VSS {0.15f*wire*cscale}
CWREFB      REFB      VSS {0.15f*wire*cscale}
CWA6B       A6B       VSS {0.15f*wire*cscale}
CWFBB       FBB       VSS {0.15f*wire*cscale}
CWCAPT      CAPT      VSS {0.15f*wire*cscale}
CWCAPC      CAPC      VSS {0.15f*wire*cscale}
CWCAPTURE   CAPTURE   VSS {0.15f*wire*cscale}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* With CALSEL high the hold latches in refsplit have two operating points. The
* line starts at rest with LINT low and LINC high, as a flush leaves it.
.ic v(lint)=0 v(linc)={vdd}

* The operating point at ff fails with rshunt 1e10 since the line's scaling,
* with the earlier refsplit as well; 1e9 puts at most 0.74 nA on a node.
.options method=trap rshunt=1e9
.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
option gminsteps=$&gmin_steps
run
wrdata tuning_sampling.txt v(ref) v(lint) v(a0) v(a8) v(refb) v(fbb) v(capture) v(early) v(halfearly)
echo DECK DONE
.endc
.end
