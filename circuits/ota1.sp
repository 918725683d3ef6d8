* ============================================================================
* ota1.sp    folded-cascode OTA of the first integrator
* ============================================================================

* Sources and sinks mirror the bias diodes at L = 0.5 um. Their widths come
* from the current densities at their own drain voltages, which differ from
* the narrow diodes by up to 25 %. The sinks balance 13 mV below CMC = VBN
* at tt, because the switched-capacitor CMFB adds about 12 mV to the output
* common mode, and this centres it on VCM between ss_cold and ff_hot.

.subckt ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC

* tail source
XM0   tail   VBP   VDD    VDD   sky130_fd_pr__pfet_01v8     W=92    L=0.5  nf=16 ad=13.3  as=15    pd=96.6  ps=109   mult=1  $ 320 uA

* input pair
* Each device has its own n-well on the tail node, so body effect cannot
* take the headroom of the tail at 1.7 V.
XM1   foldn  INP   tail   tail  sky130_fd_pr__pfet_01v8_lvt W=240   L=0.35 nf=20 ad=34.8  as=38.3  pd=246   ps=270   mult=1  $ 84 um2 for the offset budget
XM2   foldp  INN   tail   tail  sky130_fd_pr__pfet_01v8_lvt W=240   L=0.35 nf=20 ad=34.8  as=38.3  pd=246   ps=270   mult=1

* sinks under common-mode control
* Each sink is a stack of three L = 0.5 um segments acting as one long
* device, because single L = 0.5 um sinks gave over 90 % of the in-band
* flicker noise. Segments of the diode's own length track its threshold
* over the corners, where a single L = 2 um sink moved the balance point
* by 54 mV at ff_hot. Note that the gate area loads CMC, so a fourth
* segment would take the common-mode loop gain near its 20 dB floor.
XM3   foldp  CMC   sinkp1 VSS   sky130_fd_pr__nfet_01v8     W=104.8 L=0.5  nf=8  ad=15.2  as=19    pd=107.1 ps=133.9 mult=1  $ 325 uA, saturated segment
XM3b  sinkp1 CMC   sinkp2 VSS   sky130_fd_pr__nfet_01v8     W=104.8 L=0.5  nf=8  ad=15.2  as=19    pd=107.1 ps=133.9 mult=1
XM3c  sinkp2 CMC   VSS    VSS   sky130_fd_pr__nfet_01v8     W=104.8 L=0.5  nf=8  ad=15.2  as=19    pd=107.1 ps=133.9 mult=1
XM4   foldn  CMC   sinkn1 VSS   sky130_fd_pr__nfet_01v8     W=104.8 L=0.5  nf=8  ad=15.2  as=19    pd=107.1 ps=133.9 mult=1
XM4b  sinkn1 CMC   sinkn2 VSS   sky130_fd_pr__nfet_01v8     W=104.8 L=0.5  nf=8  ad=15.2  as=19    pd=107.1 ps=133.9 mult=1
XM4c  sinkn2 CMC   VSS    VSS   sky130_fd_pr__nfet_01v8     W=104.8 L=0.5  nf=8  ad=15.2  as=19    pd=107.1 ps=133.9 mult=1

* nMOS cascodes
XM5   OUTP   VBNC  foldp  VSS   sky130_fd_pr__nfet_01v8     W=16.5  L=0.5  nf=2  ad=2.39  as=4.78  pd=17.1  ps=34.2  mult=1  $ 165 uA
XM6   OUTN   VBNC  foldn  VSS   sky130_fd_pr__nfet_01v8     W=16.5  L=0.5  nf=2  ad=2.39  as=4.78  pd=17.1  ps=34.2  mult=1

* pMOS cascodes
XM7   OUTP   VBPC  topp   VDD   sky130_fd_pr__pfet_01v8     W=41.2  L=0.5  nf=4  ad=5.97  as=8.96  pd=42.4  ps=63.5  mult=1
XM8   OUTN   VBPC  topn   VDD   sky130_fd_pr__pfet_01v8     W=41.2  L=0.5  nf=4  ad=5.97  as=8.96  pd=42.4  ps=63.5  mult=1

* top sources
* Stacks of two segments for the same reason as the sinks, sized for
* 170 uA at tt.
XM9   topp   VBP   srcp1  VDD   sky130_fd_pr__pfet_01v8     W=123.9 L=0.5  nf=6  ad=18    as=24    pd=125.6 ps=167.5 mult=1  $ 165 uA, saturated segment
XM9b  srcp1  VBP   VDD    VDD   sky130_fd_pr__pfet_01v8     W=123.9 L=0.5  nf=6  ad=18    as=24    pd=125.6 ps=167.5 mult=1
XM10  topn   VBP   srcn1  VDD   sky130_fd_pr__pfet_01v8     W=123.9 L=0.5  nf=6  ad=18    as=24    pd=125.6 ps=167.5 mult=1
XM10b srcn1  VBP   VDD    VDD   sky130_fd_pr__pfet_01v8     W=123.9 L=0.5  nf=6  ad=18    as=24    pd=125.6 ps=167.5 mult=1

* wire estimate
Cw1   tail   VSS  5f
Cw2   foldp  VSS  4f
Cw3   foldn  VSS  4f
Cw4   topp   VSS  3f
Cw5   topn   VSS  3f
Cw6   OUTP   VSS  5f
Cw7   OUTN   VSS  5f
Cw8   sinkp1 VSS  1f
Cw9   sinkp2 VSS  1f
Cw10  sinkn1 VSS  1f
Cw11  sinkn2 VSS  1f
Cw12  srcp1  VSS  1f
Cw13  srcn1  VSS  1f

.ends ota1
