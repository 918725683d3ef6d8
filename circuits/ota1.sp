* ============================================================================
* ota1.sp    folded-cascode OTA of the first integrator
* ============================================================================

* Currents follow the bias contract: pfet_01v8 sources at W = 2.5 um and
* nfet_01v8 sinks at W = 1 um per 10 uA, all at L = 0.5 um.

.subckt ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC

* tail source
XM0   tail  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=80   L=0.5 nf=14 ad=11.6 as=13.3 pd=84.1 ps=96.1 mult=1  $ 320 uA

* input pair
* Each device has its own n-well on the tail node, so body effect cannot
* take the headroom of the tail at 1.7 V.
XM1   foldn INP   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=240  L=0.35 nf=20 ad=34.8 as=38.3 pd=246 ps=270 mult=1  $ 84 um2 for the offset budget
XM2   foldp INN   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=240  L=0.35 nf=20 ad=34.8 as=38.3 pd=246 ps=270 mult=1

* sinks under common-mode control
XM3   foldp CMC   VSS   VSS   sky130_fd_pr__nfet_01v8     W=32.5 L=0.5 nf=6  ad=4.71 as=6.28 pd=34.2 ps=45.7 mult=1  $ 325 uA
XM4   foldn CMC   VSS   VSS   sky130_fd_pr__nfet_01v8     W=32.5 L=0.5 nf=6  ad=4.71 as=6.28 pd=34.2 ps=45.7 mult=1

* nMOS cascodes
XM5   OUTP  VBNC  foldp VSS   sky130_fd_pr__nfet_01v8     W=16.5 L=0.5 nf=2  ad=2.39 as=4.78 pd=17.1 ps=34.2 mult=1  $ 165 uA
XM6   OUTN  VBNC  foldn VSS   sky130_fd_pr__nfet_01v8     W=16.5 L=0.5 nf=2  ad=2.39 as=4.78 pd=17.1 ps=34.2 mult=1

* pMOS cascodes
XM7   OUTP  VBPC  topp  VDD   sky130_fd_pr__pfet_01v8     W=41.25 L=0.5 nf=4  ad=5.98 as=8.97 pd=42.4 ps=63.6 mult=1
XM8   OUTN  VBPC  topn  VDD   sky130_fd_pr__pfet_01v8     W=41.25 L=0.5 nf=4  ad=5.98 as=8.97 pd=42.4 ps=63.6 mult=1

* top sources
XM9   topp  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=41.25 L=0.5 nf=4  ad=5.98 as=8.97 pd=42.4 ps=63.6 mult=1  $ 165 uA
XM10  topn  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=41.25 L=0.5 nf=4  ad=5.98 as=8.97 pd=42.4 ps=63.6 mult=1

* wire estimate
Cw1  tail  VSS  5f
Cw2  foldp VSS  4f
Cw3  foldn VSS  4f
Cw4  topp  VSS  3f
Cw5  topn  VSS  3f
Cw6  OUTP  VSS  5f
Cw7  OUTN  VSS  5f

.ends ota1
