* ============================================================================
* ota1.sp    folded-cascode OTA of the first integrator
* ============================================================================

* Sources and sinks mirror the bias diodes at L = 0.5 um. Their widths come
* from the current densities at their own drain voltages, which differ from
* the narrow diodes by up to 25 %, so that the sinks balance near CMC = VBN
* and the output common mode stays near VCM.

.subckt ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC

* tail source
XM0   tail  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=92   L=0.5 nf=16 ad=13.3 as=15 pd=96.6 ps=109 mult=1  $ 320 uA

* input pair
* Each device has its own n-well on the tail node, so body effect cannot
* take the headroom of the tail at 1.7 V.
XM1   foldn INP   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=240  L=0.35 nf=20 ad=34.8 as=38.3 pd=246 ps=270 mult=1  $ 84 um2 for the offset budget
XM2   foldp INN   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=240  L=0.35 nf=20 ad=34.8 as=38.3 pd=246 ps=270 mult=1

* sinks under common-mode control
XM3   foldp CMC   VSS   VSS   sky130_fd_pr__nfet_01v8     W=28.8 L=0.5 nf=4  ad=4.18 as=6.26 pd=30 ps=44.9 mult=1  $ 325 uA
XM4   foldn CMC   VSS   VSS   sky130_fd_pr__nfet_01v8     W=28.8 L=0.5 nf=4  ad=4.18 as=6.26 pd=30 ps=44.9 mult=1

* nMOS cascodes
XM5   OUTP  VBNC  foldp VSS   sky130_fd_pr__nfet_01v8     W=16.5 L=0.5 nf=2  ad=2.39 as=4.78 pd=17.1 ps=34.2 mult=1  $ 165 uA
XM6   OUTN  VBNC  foldn VSS   sky130_fd_pr__nfet_01v8     W=16.5 L=0.5 nf=2  ad=2.39 as=4.78 pd=17.1 ps=34.2 mult=1

* pMOS cascodes
XM7   OUTP  VBPC  topp  VDD   sky130_fd_pr__pfet_01v8     W=41.2 L=0.5 nf=4  ad=5.97 as=8.96 pd=42.4 ps=63.5 mult=1
XM8   OUTN  VBPC  topn  VDD   sky130_fd_pr__pfet_01v8     W=41.2 L=0.5 nf=4  ad=5.97 as=8.96 pd=42.4 ps=63.5 mult=1

* top sources
XM9   topp  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=56   L=0.5 nf=6  ad=8.12 as=10.8 pd=57.7 ps=77 mult=1  $ 165 uA
XM10  topn  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=56   L=0.5 nf=6  ad=8.12 as=10.8 pd=57.7 ps=77 mult=1

* wire estimate
Cw1  tail  VSS  5f
Cw2  foldp VSS  4f
Cw3  foldn VSS  4f
Cw4  topp  VSS  3f
Cw5  topn  VSS  3f
Cw6  OUTP  VSS  5f
Cw7  OUTN  VSS  5f

.ends ota1
