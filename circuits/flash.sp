* ============================================================================
* flash.sp    3-bit flash quantizer of seven latches
* ============================================================================

.include latch.sp
.include ladder.sp

.subckt flash VDD VSS SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI D0 D1 D2 D3 D4 D5 D6

XLAD VSS VREFP VREFN VCM VCMI T1P T1N T2P T2N T3P T3N ladder

* ----------------------------------------------------------------------------
* Strobe buffer
* ----------------------------------------------------------------------------
* One buffer clocks all seven cores. A low RST_N holds them in precharge, so
* the SR latches stay reset whatever STROBE does.

XBN1 CKB  STROBE BN1 VSS sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1
XBN2 BN1  RST_N  VSS VSS sky130_fd_pr__nfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1
XBP1 CKB  STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1
XBP2 CKB  RST_N  VDD VDD sky130_fd_pr__pfet_01v8 W=2  L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  mult=1
XBN3 CK   CKB    VSS VSS sky130_fd_pr__nfet_01v8 W=6  L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 mult=1
XBP3 CK   CKB    VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 mult=1 $ seven tails and precharge pairs, about 120 fF

* ----------------------------------------------------------------------------
* Latches
* ----------------------------------------------------------------------------
* Negative thresholds take the same tap pair as their positive twins with
* the pair reversed.

XL0 VDD VSS SUMP SUMN T3N T3P CK RST_N D0 QB0 latch
XL1 VDD VSS SUMP SUMN T2N T2P CK RST_N D1 QB1 latch
XL2 VDD VSS SUMP SUMN T1N T1P CK RST_N D2 QB2 latch
XL3 VDD VSS SUMP SUMN VCM VCM CK RST_N D3 QB3 latch
XL4 VDD VSS SUMP SUMN T1P T1N CK RST_N D4 QB4 latch
XL5 VDD VSS SUMP SUMN T2P T2N CK RST_N D5 QB5 latch
XL6 VDD VSS SUMP SUMN T3P T3N CK RST_N D6 QB6 latch

* wire estimate
CWS  STROBE VSS 10f
CWR  RST_N  VSS 10f
CWB  CKB    VSS 3f
CWK  CK     VSS 20f
CWD0 D0 VSS 3f
CWD1 D1 VSS 3f
CWD2 D2 VSS 3f
CWD3 D3 VSS 3f
CWD4 D4 VSS 3f
CWD5 D5 VSS 3f
CWD6 D6 VSS 3f

.ends flash
