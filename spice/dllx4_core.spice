* ============================================================================
* dllx4_core.spice   analog loop, reference to output buffer
* ============================================================================

.subckt dllx4_core REF CALSEL STEP ARM PRESET EN BAND0 BAND1 BAND2 BAND3
+ REFT CAPT CAPC VBN VBP REFB A6B FBB CK4 CK4B CLKOUT VCTRL VDD VSS

* ----------------------------------------------------------------------------
* Reference, bias and line
* ----------------------------------------------------------------------------

xsplit REF CALSEL STEP REFT LINT LINC CAPT CAPC VDD VSS refsplit
* The bias stays on while the logic holds the pump off for the band search
xbias  VCTRL VDD VBN VBP VPRE ICP VDD VSS replicabias
xline  LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+      A0 A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8
+      REFB A6B FBB VDD VSS delayline

* ----------------------------------------------------------------------------
* Loop: detector, pump, filter
* ----------------------------------------------------------------------------

xpfd   REFB FBB ARM UP UPB DN DNB VDD VSS pfd
xpump  UP UPB DN DNB EN ICP VCTRL VDD VSS chargepump
xfilt  VCTRL PRESET VPRE VDD VSS loopfilter

* ----------------------------------------------------------------------------
* Duty correction and multiplication
* ----------------------------------------------------------------------------

xmix   A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 CK4 CK4B CLKOUT VDD VSS mixbank

* ----------------------------------------------------------------------------
* Wire load on the inner nets
* ----------------------------------------------------------------------------

cwlint  LINT  VSS {0.15f*wire*cscale}
cwlinc  LINC  VSS {0.15f*wire*cscale}
cwvpre  VPRE  VSS {0.15f*wire*cscale}
cwicp   ICP   VSS {0.15f*wire*cscale}
cwa0    A0    VSS {0.15f*wire*cscale}
cwa1    A1    VSS {0.15f*wire*cscale}
cwa2    A2    VSS {0.15f*wire*cscale}
cwa3    A3    VSS {0.15f*wire*cscale}
cwa4    A4    VSS {0.15f*wire*cscale}
cwa5    A5    VSS {0.15f*wire*cscale}
cwa6    A6    VSS {0.15f*wire*cscale}
cwa7    A7    VSS {0.15f*wire*cscale}
cwa8    A8    VSS {0.15f*wire*cscale}
cwb1    B1    VSS {0.15f*wire*cscale}
cwb2    B2    VSS {0.15f*wire*cscale}
cwb3    B3    VSS {0.15f*wire*cscale}
cwb4    B4    VSS {0.15f*wire*cscale}
cwb5    B5    VSS {0.15f*wire*cscale}
cwb6    B6    VSS {0.15f*wire*cscale}
cwb7    B7    VSS {0.15f*wire*cscale}
cwb8    B8    VSS {0.15f*wire*cscale}
cwup    UP    VSS {0.15f*wire*cscale}
cwupb   UPB   VSS {0.15f*wire*cscale}
cwdn    DN    VSS {0.15f*wire*cscale}
cwdnb   DNB   VSS {0.15f*wire*cscale}

.ends dllx4_core
