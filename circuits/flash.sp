* ============================================================================
* flash.sp    3-bit flash quantizer of seven latches
* ============================================================================

.include latch.sp
.include ladder.sp

.subckt flash VDD VSS SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI D0 D1 D2 D3 D4 D5 D6

XLAD VSS VREFP VREFN VCM VCMI T1P T1N T2P T2N T3P T3N ladder

* ----------------------------------------------------------------------------
* Latches
* ----------------------------------------------------------------------------
* Negative thresholds take the same tap pair as their positive twins with
* the pair reversed.

XL0 VDD VSS SUMP SUMN T3N T3P STROBE RST_N D0 QB0 latch
XL1 VDD VSS SUMP SUMN T2N T2P STROBE RST_N D1 QB1 latch
XL2 VDD VSS SUMP SUMN T1N T1P STROBE RST_N D2 QB2 latch
XL3 VDD VSS SUMP SUMN VCM VCM STROBE RST_N D3 QB3 latch
XL4 VDD VSS SUMP SUMN T1P T1N STROBE RST_N D4 QB4 latch
XL5 VDD VSS SUMP SUMN T2P T2N STROBE RST_N D5 QB5 latch
XL6 VDD VSS SUMP SUMN T3P T3N STROBE RST_N D6 QB6 latch

* wire estimate
CWS  STROBE VSS 10f
CWR  RST_N  VSS 10f
CWD0 D0 VSS 3f
CWD1 D1 VSS 3f
CWD2 D2 VSS 3f
CWD3 D3 VSS 3f
CWD4 D4 VSS 3f
CWD5 D5 VSS 3f
CWD6 D6 VSS 3f

.ends flash
