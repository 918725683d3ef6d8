* ============================================================================
* ota2.sp    folded-cascode OTA of the second integrator
* ============================================================================

.subckt ota2 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC

* tail source
XM0   tail  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=23   L=0.5 nf=4  ad=3.33 as=5 pd=24.2 ps=36.2 mult=1  $ 80 uA

* input pair
XM1   foldn INP   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=40   L=0.5 nf=4  ad=5.8 as=8.7 pd=41.2 ps=61.7 mult=1
XM2   foldp INN   tail  tail  sky130_fd_pr__pfet_01v8_lvt W=40   L=0.5 nf=4  ad=5.8 as=8.7 pd=41.2 ps=61.7 mult=1

* sinks under common-mode control
XM3   foldp CMC   VSS   VSS   sky130_fd_pr__nfet_01v8     W=8.8  L=0.5 nf=1  ad=2.55 as=2.55 pd=18.2 ps=18.2 mult=1  $ 100 uA
XM4   foldn CMC   VSS   VSS   sky130_fd_pr__nfet_01v8     W=8.8  L=0.5 nf=1  ad=2.55 as=2.55 pd=18.2 ps=18.2 mult=1

* nMOS cascodes
XM5   OUTP  VBNC  foldp VSS   sky130_fd_pr__nfet_01v8     W=6    L=0.5 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6 mult=1  $ 60 uA
XM6   OUTN  VBNC  foldn VSS   sky130_fd_pr__nfet_01v8     W=6    L=0.5 nf=1  ad=1.74 as=1.74 pd=12.6 ps=12.6 mult=1

* pMOS cascodes
XM7   OUTP  VBPC  topp  VDD   sky130_fd_pr__pfet_01v8     W=15   L=0.5 nf=2  ad=2.17 as=4.35 pd=15.6 ps=31.2 mult=1
XM8   OUTN  VBPC  topn  VDD   sky130_fd_pr__pfet_01v8     W=15   L=0.5 nf=2  ad=2.17 as=4.35 pd=15.6 ps=31.2 mult=1

* top sources
XM9   topp  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=20   L=0.5 nf=2  ad=2.9 as=5.8 pd=20.6 ps=41.2 mult=1  $ 60 uA
XM10  topn  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     W=20   L=0.5 nf=2  ad=2.9 as=5.8 pd=20.6 ps=41.2 mult=1

* wire estimate
Cw1  tail  VSS  3f
Cw2  foldp VSS  2f
Cw3  foldn VSS  2f
Cw4  topp  VSS  2f
Cw5  topn  VSS  2f
Cw6  OUTP  VSS  3f
Cw7  OUTN  VSS  3f

.ends ota2
