* ============================================================================
* integrator1.sp first integrator with DAC and sampling
* ============================================================================

.include ota1.sp
.include cmfb.sp
.include dac.sp

.subckt integrator1 VDD VSS VINP VINN VREFP VREFN VCM VCMI
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N
+ OUTP OUTN VBP VBPC VBN VBNC

* ----------------------------------------------------------------------------
* amplifier and common-mode feedback
* ----------------------------------------------------------------------------
* sump is the summing node of the OUTP side, so it drives the inverting input
Xota  VDD VSS sumn sump OUTP OUTN CMC VBP VBPC VBNC ota1
Xcmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B cmfb

* ----------------------------------------------------------------------------
* sampling and feedback DAC
* ----------------------------------------------------------------------------
Xdac  VDD VSS VINP VINN VREFP VREFN TOPP TOPN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 P1 P1B dac

* top-plate switches
XMtcpn    TOPP    P1E     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1  $ in series with the loop, 1 pF of units; one nfet, since it ties the top plates to VCMI
XMtcnn    TOPN    P1E     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1
XMtspn    TOPP    P2E     sump    VSS  sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1  $ the summing node kicks up as the DAC switches, so it keeps its pfet
XMtspp    TOPP    P2EB    sump    VDD  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1
XMtsnn    TOPN    P2E     sumn    VSS  sky130_fd_pr__nfet_01v8_lvt W=16    L=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1
XMtsnp    TOPN    P2EB    sumn    VDD  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1

* ----------------------------------------------------------------------------
* integrating capacitors
* ----------------------------------------------------------------------------
* Each unit is its own instance, so mismatch draws are independent.
XCip0     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip1     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip2     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip3     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip4     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip5     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip6     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip7     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip8     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip9     sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip10    sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip11    sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip12    sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCip13    sump    OUTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin0     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin1     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin2     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin3     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin4     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin5     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin6     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin7     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin8     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin9     sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin10    sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin11    sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin12    sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCin13    sumn    OUTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
* plate estimate
Cbip      OUTP    VSS 54.6f
Cbin      OUTN    VSS 54.6f

* ----------------------------------------------------------------------------
* reset
* ----------------------------------------------------------------------------
XMrsn     rst     RST_N   VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMrsp     rst     RST_N   VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.3   L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 mult=1
* Reset holds the summing nodes at VCMI and ties both outputs to CMC, which
* makes the sinks diodes and leaves the outputs near VCM with the sense
* capacitors almost at their final charge. A short across Ci1 would leave
* the summing nodes at VCM, and outputs tied to the VCM tap would drag it.
* Wide switches, because the OTA's gain into the output switches multiplies
* Ci1 and slows the decay of every DAC kick during reset. At 2 um they left
* 66 mV of differential output at release at ss_hot.
XMrspn    sump    rst     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrspp    sump    RST_N   VCMI    VDD  sky130_fd_pr__pfet_01v8_lvt W=8     L=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 mult=1
XMrsnn    sumn    rst     VCMI    VSS  sky130_fd_pr__nfet_01v8_lvt W=4     L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrsnp    sumn    RST_N   VCMI    VDD  sky130_fd_pr__pfet_01v8_lvt W=8     L=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 mult=1
XMropn    OUTP    rst     CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=8     L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 mult=1
XMropp    OUTP    RST_N   CMC     VDD  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1
XMronn    OUTN    rst     CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=8     L=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 mult=1
XMronp    OUTN    RST_N   CMC     VDD  sky130_fd_pr__pfet_01v8_lvt W=16    L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1

* ----------------------------------------------------------------------------
* wire estimate
* ----------------------------------------------------------------------------
Cwsp     sump    VSS 10f
Cwsn     sumn    VSS 10f
Cwop     OUTP    VSS 15f
Cwon     OUTN    VSS 15f
Cwr      rst     VSS 2f

.ends integrator1
