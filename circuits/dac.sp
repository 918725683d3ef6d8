* ============================================================================
* dac.sp     seven-unit capacitive DAC with input sampling
* ============================================================================

.subckt dac VDD VSS VINP VINN VREFP VREFN TOPP TOPN
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 P1 P1B P2 P2B

* ----------------------------------------------------------------------------
* unit 0
* ----------------------------------------------------------------------------
* select gating
XMga0     hb0     SEL0    ga0     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb0     ga0     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc0     hb0     SEL0    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd0     hb0     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi0n    hi0     hb0     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi0p    hi0     hb0     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge0     lo0     SEL0    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf0     lo0     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg0     gg0     SEL0    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh0     lo0     P2B     gg0     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo0n    lb0     lo0     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo0p    lb0     lo0     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup0     TOPP    bp0     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip0n   bp0     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1  $ Ron from the ss_cold sweep
XMsip0p   bp0     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp0n   bp0     hi0     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp0p   bp0     hb0     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp0n   bp0     lo0     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp0p   bp0     lb0     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun0     TOPN    bn0     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin0n   bn0     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin0p   bn0     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn0n   bn0     hi0     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn0p   bn0     hb0     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn0n   bn0     lo0     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn0p   bn0     lb0     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp0     bp0     VSS 7.61f
Cbpn0     bn0     VSS 7.61f
Cwh0      hi0     VSS 2f
Cwb0      hb0     VSS 2f
Cwl0      lo0     VSS 2f
Cwk0      lb0     VSS 2f

* ----------------------------------------------------------------------------
* unit 1
* ----------------------------------------------------------------------------
* select gating
XMga1     hb1     SEL1    ga1     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb1     ga1     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc1     hb1     SEL1    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd1     hb1     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi1n    hi1     hb1     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi1p    hi1     hb1     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge1     lo1     SEL1    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf1     lo1     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg1     gg1     SEL1    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh1     lo1     P2B     gg1     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo1n    lb1     lo1     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo1p    lb1     lo1     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup1     TOPP    bp1     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip1n   bp1     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsip1p   bp1     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp1n   bp1     hi1     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp1p   bp1     hb1     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp1n   bp1     lo1     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp1p   bp1     lb1     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun1     TOPN    bn1     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin1n   bn1     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin1p   bn1     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn1n   bn1     hi1     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn1p   bn1     hb1     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn1n   bn1     lo1     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn1p   bn1     lb1     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp1     bp1     VSS 7.61f
Cbpn1     bn1     VSS 7.61f
Cwh1      hi1     VSS 2f
Cwb1      hb1     VSS 2f
Cwl1      lo1     VSS 2f
Cwk1      lb1     VSS 2f

* ----------------------------------------------------------------------------
* unit 2
* ----------------------------------------------------------------------------
* select gating
XMga2     hb2     SEL2    ga2     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb2     ga2     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc2     hb2     SEL2    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd2     hb2     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi2n    hi2     hb2     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi2p    hi2     hb2     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge2     lo2     SEL2    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf2     lo2     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg2     gg2     SEL2    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh2     lo2     P2B     gg2     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo2n    lb2     lo2     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo2p    lb2     lo2     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup2     TOPP    bp2     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip2n   bp2     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsip2p   bp2     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp2n   bp2     hi2     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp2p   bp2     hb2     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp2n   bp2     lo2     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp2p   bp2     lb2     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun2     TOPN    bn2     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin2n   bn2     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin2p   bn2     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn2n   bn2     hi2     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn2p   bn2     hb2     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn2n   bn2     lo2     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn2p   bn2     lb2     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp2     bp2     VSS 7.61f
Cbpn2     bn2     VSS 7.61f
Cwh2      hi2     VSS 2f
Cwb2      hb2     VSS 2f
Cwl2      lo2     VSS 2f
Cwk2      lb2     VSS 2f

* ----------------------------------------------------------------------------
* unit 3
* ----------------------------------------------------------------------------
* select gating
XMga3     hb3     SEL3    ga3     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb3     ga3     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc3     hb3     SEL3    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd3     hb3     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi3n    hi3     hb3     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi3p    hi3     hb3     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge3     lo3     SEL3    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf3     lo3     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg3     gg3     SEL3    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh3     lo3     P2B     gg3     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo3n    lb3     lo3     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo3p    lb3     lo3     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup3     TOPP    bp3     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip3n   bp3     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsip3p   bp3     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp3n   bp3     hi3     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp3p   bp3     hb3     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp3n   bp3     lo3     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp3p   bp3     lb3     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun3     TOPN    bn3     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin3n   bn3     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin3p   bn3     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn3n   bn3     hi3     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn3p   bn3     hb3     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn3n   bn3     lo3     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn3p   bn3     lb3     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp3     bp3     VSS 7.61f
Cbpn3     bn3     VSS 7.61f
Cwh3      hi3     VSS 2f
Cwb3      hb3     VSS 2f
Cwl3      lo3     VSS 2f
Cwk3      lb3     VSS 2f

* ----------------------------------------------------------------------------
* unit 4
* ----------------------------------------------------------------------------
* select gating
XMga4     hb4     SEL4    ga4     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb4     ga4     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc4     hb4     SEL4    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd4     hb4     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi4n    hi4     hb4     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi4p    hi4     hb4     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge4     lo4     SEL4    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf4     lo4     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg4     gg4     SEL4    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh4     lo4     P2B     gg4     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo4n    lb4     lo4     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo4p    lb4     lo4     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup4     TOPP    bp4     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip4n   bp4     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsip4p   bp4     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp4n   bp4     hi4     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp4p   bp4     hb4     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp4n   bp4     lo4     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp4p   bp4     lb4     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun4     TOPN    bn4     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin4n   bn4     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin4p   bn4     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn4n   bn4     hi4     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn4p   bn4     hb4     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn4n   bn4     lo4     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn4p   bn4     lb4     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp4     bp4     VSS 7.61f
Cbpn4     bn4     VSS 7.61f
Cwh4      hi4     VSS 2f
Cwb4      hb4     VSS 2f
Cwl4      lo4     VSS 2f
Cwk4      lb4     VSS 2f

* ----------------------------------------------------------------------------
* unit 5
* ----------------------------------------------------------------------------
* select gating
XMga5     hb5     SEL5    ga5     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb5     ga5     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc5     hb5     SEL5    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd5     hb5     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi5n    hi5     hb5     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi5p    hi5     hb5     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge5     lo5     SEL5    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf5     lo5     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg5     gg5     SEL5    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh5     lo5     P2B     gg5     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo5n    lb5     lo5     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo5p    lb5     lo5     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup5     TOPP    bp5     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip5n   bp5     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsip5p   bp5     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp5n   bp5     hi5     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp5p   bp5     hb5     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp5n   bp5     lo5     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp5p   bp5     lb5     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun5     TOPN    bn5     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin5n   bn5     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin5p   bn5     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn5n   bn5     hi5     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn5p   bn5     hb5     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn5n   bn5     lo5     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn5p   bn5     lb5     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp5     bp5     VSS 7.61f
Cbpn5     bn5     VSS 7.61f
Cwh5      hi5     VSS 2f
Cwb5      hb5     VSS 2f
Cwl5      lo5     VSS 2f
Cwk5      lb5     VSS 2f

* ----------------------------------------------------------------------------
* unit 6
* ----------------------------------------------------------------------------
* select gating
XMga6     hb6     SEL6    ga6     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgb6     ga6     P2      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgc6     hb6     SEL6    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMgd6     hb6     P2      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi6n    hi6     hb6     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMhi6p    hi6     hb6     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMge6     lo6     SEL6    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgf6     lo6     P2B     VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.65  L=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 mult=1
XMgg6     gg6     SEL6    VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMgh6     lo6     P2B     gg6     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMlo6n    lb6     lo6     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1     L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMlo6p    lb6     lo6     VDD     VDD  sky130_fd_pr__pfet_01v8     W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* P side
XCup6     TOPP    bp6     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsip6n   bp6     P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsip6p   bp6     P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpp6n   bp6     hi6     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp6p   bp6     hb6     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnp6n   bp6     lo6     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp6p   bp6     lb6     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* N side
XCun6     TOPN    bn6     sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsin6n   bn6     P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsin6p   bn6     P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn6n   bn6     hi6     VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnn6p   bn6     hb6     VREFN   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn6n   bn6     lo6     VREFP   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpn6p   bn6     lb6     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
* plate estimate and wire estimate
Cbpp6     bp6     VSS 7.61f
Cbpn6     bn6     VSS 7.61f
Cwh6      hi6     VSS 2f
Cwb6      hb6     VSS 2f
Cwl6      lo6     VSS 2f
Cwk6      lb6     VSS 2f

* ----------------------------------------------------------------------------
* top plates
* ----------------------------------------------------------------------------
* wire estimate
Cwtp     TOPP    VSS 15f
Cwtn     TOPN    VSS 15f

.ends dac
