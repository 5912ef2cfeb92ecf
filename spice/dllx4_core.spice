* ============================================================================
* dllx4_core.spice   analog loop, reference to output buffer
* ============================================================================

.subckt dllx4_core REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+ REFT CAPTURE FB A6 CK4 CK4B CLKOUT VCTRL VDD VSS

* ----------------------------------------------------------------------------
* Reference, bias and line
* ----------------------------------------------------------------------------

xsplit REF CALSEL STEP REFT REFC LINT LINC CAPTURE VDD VSS refsplit
xbias  VCTRL EN VBN VBP VPRE VDD VSS replicabias
xline  LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+      A1 A2 A3 A4 A5 A6 A7 FB B1 B2 B3 B4 B5 B6 B7 B8 VDD VSS delayline

* ----------------------------------------------------------------------------
* Loop: detector, pump, filter
* ----------------------------------------------------------------------------

xpfd   REFT FB ARM UP UPB DN DNB VDD VSS pfd
xpump  UP UPB DN DNB EN VCTRL VDD VSS chargepump
xfilt  VCTRL PRESET VPRE VDD VSS loopfilter

* ----------------------------------------------------------------------------
* Duty correction and multiplication
* ----------------------------------------------------------------------------

* Phases 5 to 8 take B1 to B4, which carry the B5 to B8 waveform one period early
xmix1  A1 B5 Y1 VDD VSS phasemixer
xmix2  A2 B6 Y2 VDD VSS phasemixer
xmix3  A3 B7 Y3 VDD VSS phasemixer
xmix4  A4 B8 Y4 VDD VSS phasemixer
xmix5  A5 B1 Y5 VDD VSS phasemixer
xmix6  A6 B2 Y6 VDD VSS phasemixer
xmix7  A7 B3 Y7 VDD VSS phasemixer
xmix8  FB B4 Y8 VDD VSS phasemixer
xcomb  Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 CK4 CK4B VDD VSS combiner
xout   CK4 CLKOUT VDD VSS outbuf

.ends
