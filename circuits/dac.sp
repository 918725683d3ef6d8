* ============================================================================
* dac.sp     seven-unit capacitive DAC with input sampling
* ============================================================================

.subckt dac VDD VSS VINP VINN VREFP VREFN TOPP TOPN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* units
* ----------------------------------------------------------------------------
* Each unit is its own instance, so every capacitor and switch draws its own
* mismatch. Never merge them into one instance with m, which shares one draw.
Xu0  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp0 bn0 SEL0 P1 P1B P2 P2B dac_unit
Xu1  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp1 bn1 SEL1 P1 P1B P2 P2B dac_unit
Xu2  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp2 bn2 SEL2 P1 P1B P2 P2B dac_unit
Xu3  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp3 bn3 SEL3 P1 P1B P2 P2B dac_unit
Xu4  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp4 bn4 SEL4 P1 P1B P2 P2B dac_unit
Xu5  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp5 bn5 SEL5 P1 P1B P2 P2B dac_unit
Xu6  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp6 bn6 SEL6 P1 P1B P2 P2B dac_unit

* ----------------------------------------------------------------------------
* top plates
* ----------------------------------------------------------------------------
* wire estimate
Cwtp     TOPP    VSS 15f
Cwtn     TOPN    VSS 15f

.ends dac

* ----------------------------------------------------------------------------
* one unit, both sides
* ----------------------------------------------------------------------------
* The bottom plates are ports, so that unit k's plates keep the names bpk and
* bnk inside the DAC, where the on-resistance sweep drives unit 0.
.subckt dac_unit VDD VSS VINP VINN VREFP VREFN TOPP TOPN BOTP BOTN
+ SEL P1 P1B P2 P2B

* select gating
XMga      hb      SEL     ga      VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb      ga      P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc      hb      SEL     VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd      hb      P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhin     hi      hb      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhip     hi      hb      VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge      lo      SEL     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf      lo      P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg      gg      SEL     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh      lo      P2B     gg      VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlon     lb      lo      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlop     lb      lo      VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1

* P side
XCup      TOPP    BOTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsipn    BOTP    P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1  $ Ron from the ss_cold sweep
XMsipp    BOTP    P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrppn    BOTP    hi      VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrppp    BOTP    hb      VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnpn    BOTP    lo      VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnpp    BOTP    lb      VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* N side
XCun      TOPN    BOTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsinn    BOTN    P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsinp    BOTN    P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnnn    BOTN    hi      VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnnp    BOTN    hb      VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpnn    BOTN    lo      VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpnp    BOTN    lb      VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* plate estimate and wire estimate
Cbpp      BOTP    VSS 7.61f
Cbpn      BOTN    VSS 7.61f
Cwh       hi      VSS 2f
Cwb       hb      VSS 2f
Cwl       lo      VSS 2f
Cwk       lb      VSS 2f

.ends dac_unit
