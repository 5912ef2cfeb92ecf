* ============================================================================
* mixbank.spice   phase mixers, combiner and output buffer
* ============================================================================

.subckt mixbank A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8
+ CK4 CK4B CLKOUT VDD VSS

* ----------------------------------------------------------------------------
* Phase mixers
* ----------------------------------------------------------------------------
* Phases 5 to 8 take B1 to B4, which carry the B5 to B8 waveform one period
* early.
xmix1  A1 B5 Y1 VDD VSS phasemixer
xmix2  A2 B6 Y2 VDD VSS phasemixer
xmix3  A3 B7 Y3 VDD VSS phasemixer
xmix4  A4 B8 Y4 VDD VSS phasemixer
xmix5  A5 B1 Y5 VDD VSS phasemixer
xmix6  A6 B2 Y6 VDD VSS phasemixer
xmix7  A7 B3 Y7 VDD VSS phasemixer
xmix8  A8 B4 Y8 VDD VSS phasemixer

* ----------------------------------------------------------------------------
* Combiner and output buffer
* ----------------------------------------------------------------------------
xcomb  Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 CK4 CK4B VDD VSS combiner
xout   CK4 CLKOUT VDD VSS outbuf

* ----------------------------------------------------------------------------
* Wire load
* ----------------------------------------------------------------------------
* The ports carry theirs at the level above.
CY1    Y1 VSS {0.15f*wire*cscale}
CY2    Y2 VSS {0.15f*wire*cscale}
CY3    Y3 VSS {0.15f*wire*cscale}
CY4    Y4 VSS {0.15f*wire*cscale}
CY5    Y5 VSS {0.15f*wire*cscale}
CY6    Y6 VSS {0.15f*wire*cscale}
CY7    Y7 VSS {0.15f*wire*cscale}
CY8    Y8 VSS {0.15f*wire*cscale}
.ends mixbank
