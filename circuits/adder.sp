* ============================================================================
* adder.sp    passive capacitive adder in front of the flash
* ============================================================================

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------
* Low-Vt devices, because a gate of standard devices near mid-rail at 1.7 V
* and -40 C conducts through one nearly-off device only. The gates are far
* wider than settling needs, so the bottom plates hold while the latches
* fire and the sum nodes take less of their gate charge.

.subckt adder_tg A B CK CKB VDD VSS
XMN A CK  B VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 mult=1
XMP A CKB B VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1
.ends adder_tg

.subckt adder_tg_wide A B CK CKB VDD VSS
XMN A CK  B VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=2.90 pd=18.32 ps=22.90 mult=1 $ four units on this gate
XMP A CKB B VDD sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22 mult=1
.ends adder_tg_wide

* ----------------------------------------------------------------------------
* Adder
* ----------------------------------------------------------------------------

.subckt adder VDD VSS VINP VINN V1P V1N V2P V2N VCM SUMP SUMN P1 P1B P2 P2B

* bottom plates to the inputs in P1
XTIP VINP BINP P1 P1B VDD VSS adder_tg
XT1P V1P  B1P  P1 P1B VDD VSS adder_tg_wide
XT2P V2P  B2P  P1 P1B VDD VSS adder_tg
XTIN VINN BINN P1 P1B VDD VSS adder_tg
XT1N V1N  B1N  P1 P1B VDD VSS adder_tg_wide
XT2N V2N  B2N  P1 P1B VDD VSS adder_tg

* bottom and top plates to VCM in P2
XRIP BINP VCM P2 P2B VDD VSS adder_tg
XR1P B1P  VCM P2 P2B VDD VSS adder_tg_wide
XR2P B2P  VCM P2 P2B VDD VSS adder_tg
XRSP SUMP VCM P2 P2B VDD VSS adder_tg
XRIN BINN VCM P2 P2B VDD VSS adder_tg
XR1N B1N  VCM P2 P2B VDD VSS adder_tg_wide
XR2N B2N  VCM P2 P2B VDD VSS adder_tg
XRSN SUMN VCM P2 P2B VDD VSS adder_tg

* units, weights 1 : 4 : 2
XCIP  SUMP BINP sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1P1 SUMP B1P  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1P2 SUMP B1P  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1P3 SUMP B1P  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1P4 SUMP B1P  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2P1 SUMP B2P  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2P2 SUMP B2P  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCIN  SUMN BINN sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1N1 SUMN B1N  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1N2 SUMN B1N  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1N3 SUMN B1N  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1N4 SUMN B1N  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2N1 SUMN B2N  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2N2 SUMN B2N  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1

* bottom plate to substrate, estimate of 4 fF a unit
CBIP BINP VSS 4f
CB1P B1P  VSS 16f
CB2P B2P  VSS 8f
CBIN BINN VSS 4f
CB1N B1N  VSS 16f
CB2N B2N  VSS 8f

* wire estimate
CWSP SUMP VSS 10f
CWSN SUMN VSS 10f
CWIP VINP VSS 3f
CW1P V1P  VSS 3f
CW2P V2P  VSS 3f
CWIN VINN VSS 3f
CW1N V1N  VSS 3f
CW2N V2N  VSS 3f

.ends adder
