* ============================================================================
* ota1.sp    folded-cascode OTA of the first integrator
* ============================================================================

* Sources and sinks mirror the bias diodes at L = 0.5 um. Their widths come
* from the current densities at their own drain voltages, which differ from
* the narrow diodes by up to 25 %. The sinks balance 15 mV below CMC = VBN
* at tt, because the switched-capacitor CMFB adds about 12 mV to the output
* common mode, and this centres it on VCM between ss_cold and ff_hot.

.subckt ota1 VDD VSS INP INN OUTP OUTN CMC VBP VBPC VBNC

* tail source
* A stack of three segments, because the output common mode reaches the
* tail through Ci1 and the input pair. The output conductance of a single
* L = 0.5 um source cost 8 dB of common-mode loop gain at ff_hot. Segments
* of the diode's own length keep the tail in step with the top sources.
* Its current sets the slew rate, and slewing took 7.5 ns of the 19 ns
* settling at ss_cold with a 320 uA tail.
XM0   tail   VBP   tails1 VDD   sky130_fd_pr__pfet_01v8     W=600   L=0.5  nf=50 ad=87    as=90.5  pd=614.5 ps=639.1 mult=1  $ 560 uA, saturated segment
XM0b  tails1 VBP   tails2 VDD   sky130_fd_pr__pfet_01v8     W=600   L=0.5  nf=50 ad=87    as=90.5  pd=614.5 ps=639.1 mult=1
XM0c  tails2 VBP   VDD    VDD   sky130_fd_pr__pfet_01v8     W=600   L=0.5  nf=50 ad=87    as=90.5  pd=614.5 ps=639.1 mult=1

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
* by 54 mV at ff_hot. Note that the gate area loads CMC, so every further
* segment lowers the common-mode loop gain.
XM3   foldp  CMC   sinkp1 VSS   sky130_fd_pr__nfet_01v8     W=144   L=0.5  nf=12 ad=20.9  as=24.4  pd=147.5 ps=172.1 mult=1  $ 450 uA, saturated segment
XM3b  sinkp1 CMC   sinkp2 VSS   sky130_fd_pr__nfet_01v8     W=144   L=0.5  nf=12 ad=20.9  as=24.4  pd=147.5 ps=172.1 mult=1
XM3c  sinkp2 CMC   VSS    VSS   sky130_fd_pr__nfet_01v8     W=144   L=0.5  nf=12 ad=20.9  as=24.4  pd=147.5 ps=172.1 mult=1
XM4   foldn  CMC   sinkn1 VSS   sky130_fd_pr__nfet_01v8     W=144   L=0.5  nf=12 ad=20.9  as=24.4  pd=147.5 ps=172.1 mult=1
XM4b  sinkn1 CMC   sinkn2 VSS   sky130_fd_pr__nfet_01v8     W=144   L=0.5  nf=12 ad=20.9  as=24.4  pd=147.5 ps=172.1 mult=1
XM4c  sinkn2 CMC   VSS    VSS   sky130_fd_pr__nfet_01v8     W=144   L=0.5  nf=12 ad=20.9  as=24.4  pd=147.5 ps=172.1 mult=1

* nMOS cascodes
* At 40 % of the replica's current density they sit lower, which gives the
* sinks' top segments about 50 mV more Vds and output resistance, and their
* gm raises the folding pole.
XM5   OUTP   VBNC  foldp  VSS   sky130_fd_pr__nfet_01v8     W=41.2  L=0.5  nf=4  ad=5.97  as=8.96  pd=42.4  ps=63.5  mult=1  $ 170 uA
XM6   OUTN   VBNC  foldn  VSS   sky130_fd_pr__nfet_01v8     W=41.2  L=0.5  nf=4  ad=5.97  as=8.96  pd=42.4  ps=63.5  mult=1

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
Cw14  tails1 VSS  1f
Cw15  tails2 VSS  1f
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
