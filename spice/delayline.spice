* ============================================================================
* delayline.spice   eight-stage differential delay line with dummy load
* ============================================================================
* Rails chain straight through (OUTA of one stage drives INA of the next), so
* rail A carries LINT at even stages and rail B carries it at odd ones.
*
* | Tap | Node           | Tap | Node           |
* |-----|----------------|-----|----------------|
* | A1  | stage 1 OUTB   | B1  | stage 1 OUTA   |
* | A2  | stage 2 OUTA   | B2  | stage 2 OUTB   |
* | A3  | stage 3 OUTB   | B3  | stage 3 OUTA   |
* | A4  | stage 4 OUTA   | B4  | stage 4 OUTB   |
* | A5  | stage 5 OUTB   | B5  | stage 5 OUTA   |
* | A6  | stage 6 OUTA   | B6  | stage 6 OUTB   |
* | A7  | stage 7 OUTB   | B7  | stage 7 OUTA   |
* | A8  | stage 8 OUTA   | B8  | stage 8 OUTB   |

.subckt delayline LINT LINC VBN VBP BAND0 BAND1 BAND2 BAND3
+ A1 A2 A3 A4 A5 A6 A7 A8 B1 B2 B3 B4 B5 B6 B7 B8 VDD VSS

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
XS1 LINT LINC B1 A1 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS2 B1   A1   A2 B2 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS3 A2   B2   B3 A3 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS4 B3   A3   A4 B4 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS5 A4   B4   B5 A5 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS6 B5   A5   A6 B6 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS7 A6   B6   B7 A7 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
XS8 B7   A7   A8 B8 VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage

* ----------------------------------------------------------------------------
* Dummy stage
* ----------------------------------------------------------------------------
* Loads stage 8 as every other stage is loaded; it shares the band code so its
* input sees the same output swing.
XS9 A8   B8   DA DB VBN VBP BAND0 BAND1 BAND2 BAND3 VDD VSS delaystage
CDA DA VSS {0.15f*wire*cscale}
CDB DB VSS {0.15f*wire*cscale}
.ends delayline
