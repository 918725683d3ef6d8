* ============================================================================
* cmfb.sp    switched-capacitor common-mode feedback
* ============================================================================

.subckt cmfb VDD VSS OUTP OUTN CMC VCM VBN P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* sense capacitors
* ----------------------------------------------------------------------------
XCsp      CMC     OUTP    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCsn      CMC     OUTN    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
* plate estimate
Cbsp      OUTP    VSS 5.25f
Cbsn      OUTN    VSS 5.25f

* ----------------------------------------------------------------------------
* refresh set a, charged in P1
* ----------------------------------------------------------------------------
XCrap     rapt    rapb    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XMcap1n   rapb    P1      VCM     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcap1p   rapb    P1B     VCM     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcap2n   rapt    P1      VBN     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcap2p   rapt    P1B     VBN     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcap3n   rapb    P2      OUTP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcap3p   rapb    P2B     OUTP    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcap4n   rapt    P2      CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcap4p   rapt    P2B     CMC     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
* plate estimate and wire estimate
Cbap      rapb    VSS 5.25f
Cwap     rapt   VSS 1f
XCran     rant    ranb    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XMcan1n   ranb    P1      VCM     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcan1p   ranb    P1B     VCM     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcan2n   rant    P1      VBN     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcan2p   rant    P1B     VBN     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcan3n   ranb    P2      OUTN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcan3p   ranb    P2B     OUTN    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcan4n   rant    P2      CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcan4p   rant    P2B     CMC     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
* plate estimate and wire estimate
Cban      ranb    VSS 5.25f
Cwan     rant   VSS 1f

* ----------------------------------------------------------------------------
* refresh set b, charged in P2
* ----------------------------------------------------------------------------
XCrbp     rbpt    rbpb    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XMcbp1n   rbpb    P2      VCM     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbp1p   rbpb    P2B     VCM     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcbp2n   rbpt    P2      VBN     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbp2p   rbpt    P2B     VBN     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcbp3n   rbpb    P1      OUTP    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbp3p   rbpb    P1B     OUTP    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcbp4n   rbpt    P1      CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbp4p   rbpt    P1B     CMC     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
* plate estimate and wire estimate
Cbbp      rbpb    VSS 5.25f
Cwbp     rbpt   VSS 1f
XCrbn     rbnt    rbnb    sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XMcbn1n   rbnb    P2      VCM     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbn1p   rbnb    P2B     VCM     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcbn2n   rbnt    P2      VBN     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbn2p   rbnt    P2B     VBN     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcbn3n   rbnb    P1      OUTN    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbn3p   rbnb    P1B     OUTN    VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
XMcbn4n   rbnt    P1      CMC     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.84  L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1
XMcbn4p   rbnt    P1B     CMC     VDD  sky130_fd_pr__pfet_01v8_lvt W=1.68  L=0.35 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94 mult=1
* plate estimate and wire estimate
Cbbn      rbnb    VSS 5.25f
Cwbn     rbnt   VSS 1f

* wire estimate
Cwc      CMC     VSS 4f

.ends cmfb
