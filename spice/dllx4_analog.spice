* ============================================================================
* dllx4_analog.spice   analog top of the multiplier
* ============================================================================

.subckt dllx4_analog REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+ TEST0 TEST1 CLKOUT CLKDIV4 FBDIV EARLY HALFEARLY INWIN DUTYHI DUTYLO VDD VSS

xcore  REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+      REFT CAPTURE FB A6 CK4 CK4B CLKOUT VCTRL VDD VSS dllx4_core

* ----------------------------------------------------------------------------
* Monitor, sampler, dividers
* ----------------------------------------------------------------------------

* CLKOUTB copies the output buffer and its 20 fF so that the monitor sees matched edges
xoutb  CK4B CLKOUTB VDD VSS outbuf
cloadb CLKOUTB VSS {20f*cscale}
xmon   CLKOUT CLKOUTB EN TEST0 TEST1 DUTYHI DUTYLO VDD VSS dutymon
xsamp  REFT CAPTURE FB A6 EARLY HALFEARLY INWIN VDD VSS locksampler
xdiv   REFT CK4 CLKDIV4 FBDIV VDD VSS clkdiv

.ends
