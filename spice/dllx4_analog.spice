* ============================================================================
* dllx4_analog.spice   analog top of the multiplier
* ============================================================================

.subckt dllx4_analog REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+ TEST0 TEST1 CLKOUT CLKDIV4 FBDIV EARLY HALFEARLY INWIN DUTYHI DUTYLO VDD VSS

xcore  REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+      REFT CAPRAW VBN VBP REFB A6B FBB CK4 CK4B CLKOUT VCTRL VDD VSS dllx4_core

* ----------------------------------------------------------------------------
* Capture edge, monitor, sampler, dividers
* ----------------------------------------------------------------------------

xcap   CAPRAW VBN VBP BAND0 BAND1 BAND2 BAND3 CAPTURE VDD VSS capturepath

* CLKOUTB copies the output buffer and its 20 fF so that the monitor sees matched edges
xoutb  CK4B CLKOUTB VDD VSS outbuf
cloadb CLKOUTB VSS {20f*cscale}
xmon   CLKOUT CLKOUTB EN TEST0 TEST1 DUTYHI DUTYLO VDD VSS dutymon
xsamp  REFB CAPTURE FBB A6B EARLY HALFEARLY INWIN VDD VSS locksampler
xdiv   REFT CK4 CLKDIV4 FBDIV VDD VSS clkdiv

* ----------------------------------------------------------------------------
* Wire load on the nets of this level
* ----------------------------------------------------------------------------

cwref   REF     VSS {0.15f*wire*cscale}
cwcal   CALSEL  VSS {0.15f*wire*cscale}
cwstep  STEP    VSS {0.15f*wire*cscale}
cwarm   ARM     VSS {0.15f*wire*cscale}
cwpre   PRESET  VSS {0.15f*wire*cscale}
cwen    EN      VSS {0.15f*wire*cscale}
cwb0    BAND0   VSS {0.15f*wire*cscale}
cwb1    BAND1   VSS {0.15f*wire*cscale}
cwb2    BAND2   VSS {0.15f*wire*cscale}
cwb3    BAND3   VSS {0.15f*wire*cscale}
cwt0    TEST0   VSS {0.15f*wire*cscale}
cwt1    TEST1   VSS {0.15f*wire*cscale}
cwreft  REFT    VSS {0.15f*wire*cscale}
cwraw   CAPRAW  VSS {0.15f*wire*cscale}
cwvbn   VBN     VSS {0.15f*wire*cscale}
cwvbp   VBP     VSS {0.15f*wire*cscale}
cwrefb  REFB    VSS {0.15f*wire*cscale}
cwa6b   A6B     VSS {0.15f*wire*cscale}
cwfbb   FBB     VSS {0.15f*wire*cscale}
cwck4   CK4     VSS {0.15f*wire*cscale}
cwck4b  CK4B    VSS {0.15f*wire*cscale}
cwout   CLKOUT  VSS {0.15f*wire*cscale}
cwoutb  CLKOUTB VSS {0.15f*wire*cscale}
cwvctrl VCTRL   VSS {0.15f*wire*cscale}
cwcapt  CAPTURE VSS {0.15f*wire*cscale}
cwdiv4  CLKDIV4 VSS {0.15f*wire*cscale}
cwfbdiv FBDIV   VSS {0.15f*wire*cscale}
cwearly EARLY   VSS {0.15f*wire*cscale}
cwhalf  HALFEARLY VSS {0.15f*wire*cscale}
cwinwin INWIN   VSS {0.15f*wire*cscale}
cwhi    DUTYHI  VSS {0.15f*wire*cscale}
cwlo    DUTYLO  VSS {0.15f*wire*cscale}

.ends dllx4_analog
