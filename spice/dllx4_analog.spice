* ============================================================================
* dllx4_analog.spice   analog top of the multiplier
* ============================================================================

.subckt dllx4_analog REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+ TEST0 TEST1 CLKOUT CLKDIV4 FBDIV EARLY HALFEARLY INWIN DUTYHI DUTYLO VDD VSS

xcore  REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+      REFT CAPT CAPC VBN VBP REFB A6B FBB CK4 CK4B CLKOUT VCTRL VDD VSS dllx4_core

* ----------------------------------------------------------------------------
* Capture edge, monitor, sampler, dividers
* ----------------------------------------------------------------------------

xcap   CAPT CAPC VBN VBP BAND0 BAND1 BAND2 BAND3 CAPTURE VDD VSS capturepath

* CLKOUTB copies the output buffer and its 20 fF so that the monitor sees matched edges
xoutb  CK4B CLKOUTB VDD VSS outbuf
cloadb CLKOUTB VSS {20f*cscale}
xmon   CLKOUT CLKOUTB EN TEST0 TEST1 DUTYHI DUTYLO VDD VSS dutymon
xsamp  REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD VSS locksampler
xdiv   REFT CK4 CLKDIV4 FBDIV VDD VSS clkdiv

* ----------------------------------------------------------------------------
* Wire load on the inner nets
* ----------------------------------------------------------------------------

cwreft  REFT    VSS {0.15f*wire*cscale}
cwcapt  CAPT    VSS {0.15f*wire*cscale}
cwcapc  CAPC    VSS {0.15f*wire*cscale}
cwvbn   VBN     VSS {0.15f*wire*cscale}
cwvbp   VBP     VSS {0.15f*wire*cscale}
cwrefb  REFB    VSS {0.15f*wire*cscale}
cwa6b   A6B     VSS {0.15f*wire*cscale}
cwfbb   FBB     VSS {0.15f*wire*cscale}
cwck4   CK4     VSS {0.15f*wire*cscale}
cwck4b  CK4B    VSS {0.15f*wire*cscale}
cwoutb  CLKOUTB VSS {0.15f*wire*cscale}
cwvctrl VCTRL   VSS {0.15f*wire*cscale}
cwcaptr CAPTURE VSS {0.15f*wire*cscale}

.ends dllx4_analog
