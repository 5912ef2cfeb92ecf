* ============================================================================
* delayline.spice   starved differential delay line and capture path
* ============================================================================

* ----------------------------------------------------------------------------
* Tap load
* ----------------------------------------------------------------------------
* The input inverter of tapbuf, on every tap that has no buffer of its own.
.subckt tapload IN VDD VSS
NP1 S1 IN VDD VDD pmos_rvt l=20n nfin=84 asej={84 * 918e-18} adej={84 * 918e-18} psej={84 * (27e-9 + 68e-9)} pdej={84 * (27e-9 + 68e-9)}
NN1 S1 IN VSS VSS nmos_rvt l=20n nfin=84 asej={84 * 918e-18} adej={84 * 918e-18} psej={84 * (27e-9 + 68e-9)} pdej={84 * (27e-9 + 68e-9)}
CWS1 S1 VSS {0.15f*wire*cscale}
.ends tapload

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
* Rails chain straight through (OUTA of one stage drives INA of the next), so
* the A taps, in phase with LINT, sit on OUTB of even stages and on OUTA of
* odd ones. Every tap from A0 to A8 and B0 to B8 carries the next stage, one
* mixer input and one tap-buffer input.
.subckt delayline LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+ A0 A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 REFB A6B FBB VDD VSS

* stages
XS0 LINT LINC B0 A0 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS1 B0   A0   A1 B1 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS2 A1   B1   B2 A2 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS3 B2   A2   A3 B3 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS4 A3   B3   B4 A4 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS5 B4   A4   A5 B5 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS6 A5   B5   B6 A6 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS7 B6   A6   A7 B7 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS8 A7   B7   B8 A8 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage

* dummy stage, the load of A8 and B8
XS9 B8   A8   DA DB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage

* detector and sampler buffers
XBREF A0 REFB VDD VSS tapbuf
XBA6  A6 A6B  VDD VSS tapbuf
XBFB  A8 FBB  VDD VSS tapbuf

* tap loads
XLB0 B0 VDD VSS tapload
XLA1 A1 VDD VSS tapload
XLA2 A2 VDD VSS tapload
XLA3 A3 VDD VSS tapload
XLA4 A4 VDD VSS tapload
XLA5 A5 VDD VSS tapload
XLA7 A7 VDD VSS tapload
XLB1 B1 VDD VSS tapload
XLB2 B2 VDD VSS tapload
XLB3 B3 VDD VSS tapload
XLB4 B4 VDD VSS tapload
XLB5 B5 VDD VSS tapload
XLB6 B6 VDD VSS tapload
XLB7 B7 VDD VSS tapload
XLB8 B8 VDD VSS tapload

* A0 and B0 drive one dummy mixer, as every other tap drives one mixer input
XMIX0 A0 B0 Y0 VDD VSS phasemixer

* wire load
* The ports carry theirs at the level above.
CWB0    B0    VSS {0.15f*wire*cscale}
CWDA    DA    VSS {0.15f*wire*cscale}
CWDB    DB    VSS {0.15f*wire*cscale}
CWY0    Y0    VSS {0.15f*wire*cscale}
.ends delayline

* ----------------------------------------------------------------------------
* Capture path
* ----------------------------------------------------------------------------
* A copy of stage 0 with the load of A0, then the buffer that REFB has, so
* that CAPTURE leaves one REF edge after the step as REFB leaves A0. CAPT and
* CAPC leave refsplit's capture gates, copies of the launch gates and line
* drivers, and drive INA and INB as LINT and LINC do.
.subckt capturepath CAPT CAPC VBN VBP BAND0 BAND1 BAND2 BAND3 CAPTURE VDD VSS

* stage 0 copy and its loads
XC0 CAPT CAPC CB CA VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XC1 CB   CA     DA DB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XMIX CA CB Y VDD VSS phasemixer
XLB CB VDD VSS tapload
XBUF CA CAPTURE VDD VSS tapbuf

* wire load
* The ports carry theirs at the level above.
CWCA      CA      VSS {0.15f*wire*cscale}
CWCB      CB      VSS {0.15f*wire*cscale}
CWDA      DA      VSS {0.15f*wire*cscale}
CWDB      DB      VSS {0.15f*wire*cscale}
CWY       Y       VSS {0.15f*wire*cscale}
.ends capturepath
