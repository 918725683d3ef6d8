* ============================================================================
* ota1.sp    folded-cascode OTA of the first integrator
* ============================================================================
* Currents follow the bias contract: pfet_01v8 sources at W = 2.5 um and
* nfet_01v8 sinks at W = 1 um per 10 uA, all at L = 0.5 um.

.subckt ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC

* tail source
XM0  tail  VBP  VDD   VDD   sky130_fd_pr__pfet_01v8     W=60 L=0.5 nf=12 ad=8.70 as=10.15 pd=66.96 ps=80.12 mult=1  $ 240 uA

* input pair
* Each device has its own n-well on the tail node, so body effect cannot
* take the headroom of the tail at 1.7 V.
XM1  foldn INP  tail  tail  sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 nf=12 ad=17.40 as=20.30 pd=123.48 ps=144.06 mult=1  $ 60 um2 for 1.2 mV offset sigma
XM2  foldp INN  tail  tail  sky130_fd_pr__pfet_01v8_lvt W=120 L=0.5 nf=12 ad=17.40 as=20.30 pd=123.48 ps=144.06 mult=1

* sinks under common-mode control
XM3  foldp CMC  VSS   VSS   sky130_fd_pr__nfet_01v8     W=28 L=0.5 nf=4  ad=4.06 as=6.09 pd=29.16 ps=43.74 mult=1  $ 280 uA
XM4  foldn CMC  VSS   VSS   sky130_fd_pr__nfet_01v8     W=28 L=0.5 nf=4  ad=4.06 as=6.09 pd=29.16 ps=43.74 mult=1

* nMOS cascodes
XM5  OUTP  VBNC foldp VSS   sky130_fd_pr__nfet_01v8     W=16 L=0.5 nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16 mult=1  $ 160 uA
XM6  OUTN  VBNC foldn VSS   sky130_fd_pr__nfet_01v8     W=16 L=0.5 nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16 mult=1

* pMOS cascodes
XM7  OUTP  VBPC topp  VDD   sky130_fd_pr__pfet_01v8     W=40 L=0.5 nf=4  ad=5.80 as=8.70 pd=41.16 ps=61.74 mult=1  $ 160 uA
XM8  OUTN  VBPC topn  VDD   sky130_fd_pr__pfet_01v8     W=40 L=0.5 nf=4  ad=5.80 as=8.70 pd=41.16 ps=61.74 mult=1

* top sources
XM9  topp  VBP  VDD   VDD   sky130_fd_pr__pfet_01v8     W=40 L=0.5 nf=4  ad=5.80 as=8.70 pd=41.16 ps=61.74 mult=1  $ 160 uA
XM10 topn  VBP  VDD   VDD   sky130_fd_pr__pfet_01v8     W=40 L=0.5 nf=4  ad=5.80 as=8.70 pd=41.16 ps=61.74 mult=1

* wire estimate
Cw1  tail  VSS  5f
Cw2  foldp VSS  4f
Cw3  foldn VSS  4f
Cw4  topp  VSS  3f
Cw5  topn  VSS  3f
Cw6  OUTP  VSS  5f
Cw7  OUTN  VSS  5f

.ends ota1
