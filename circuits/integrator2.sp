* ============================================================================
* integrator2.sp second integrator, unity coefficient
* ============================================================================

.include ota2.sp
.include cmfb.sp

.subckt integrator2 VDD VSS INP INN VCM VCMI P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N
+ OUTP OUTN VBP VBPC VBN VBNC

* ----------------------------------------------------------------------------
* amplifier and common-mode feedback
* ----------------------------------------------------------------------------
Xota  VDD VSS sumn sump OUTP OUTN CMC VBP VBPC VBNC ota2
Xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B cmfb

* ----------------------------------------------------------------------------
* sampling capacitors
* ----------------------------------------------------------------------------
XCsp      topp    botp    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1  $ equal to Ci2 for a unity coefficient
XMsp1n    botp    P1      INP     VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsp1p    botp    P1B     INP     VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMsp2n    botp    P2      VCM     VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsp2p    botp    P2B     VCM     VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMsp3n    topp    P1E     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1  $ top plates sit near VCMI, so one nfet passes them
XMsp4n    topp    P2E     sump    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* plate estimate and wire estimate
Cbsp      botp    VSS 9f
Cwp       topp    VSS 3f
XCsn      topn    botn    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XMsn1n    botn    P1      INN     VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsn1p    botn    P1B     INN     VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMsn2n    botn    P2      VCM     VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsn2p    botn    P2B     VCM     VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMsn3n    topn    P1E     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsn4n    topn    P2E     sumn    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* plate estimate and wire estimate
Cbsn      botn    VSS 9f
Cwn       topn    VSS 3f

* ----------------------------------------------------------------------------
* integrating capacitors
* ----------------------------------------------------------------------------
XCip      sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCin      sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
* plate estimate
Cbip      OUTP    VSS 9f
Cbin      OUTN    VSS 9f

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------
XMrsn     rst     RST_N   VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMrsp     rst     RST_N   VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.3   L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 mult=1
XMrspn    sump    rst     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1  $ VCMI and CMC lie below 0.7 V, so reset needs no pfet
XMrsnn    sumn    rst     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMropn    OUTP    rst     CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMronn    OUTN    rst     CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* ----------------------------------------------------------------------------
* wire estimate
* ----------------------------------------------------------------------------
Cwsp     sump    VSS 5f
Cwsn     sumn    VSS 5f
Cwop     OUTP    VSS 8f
Cwon     OUTN    VSS 8f
Cwr      rst     VSS 2f

.ends integrator2
