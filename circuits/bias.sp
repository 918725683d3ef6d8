* ============================================================================
* bias.sp    constant-gm bias with start-up and cascode bias
* ============================================================================

.subckt bias VDD VSS VBP VBPC VBN VBNC

* ----------------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------------
* Multiplied devices carry both m (which ngspice applies) and mult (which the
* kit's mismatch formula reads). mult alone does not multiply the device.
XMN1 ncore ncore VSS   VSS sky130_fd_pr__nfet_01v8 W=4  L=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=1        $ L=2 for supply rejection
XMN2 pcore ncore nsrc  VSS sky130_fd_pr__nfet_01v8 W=4  L=2 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  mult=4 m=4    $ K = 4
XRS  nsrc  VSS   VSS       sky130_fd_pr__res_high_po W=1 L=25.3 mult=1                                          $ sets 10 uA at tt
XMP3 pcore pcore VDD   VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 mult=1        $ W/L = 10 keeps Vsg + Vov below 1.7 V at ss_cold
XMP4 ncore pcore VDD   VDD sky130_fd_pr__pfet_01v8 W=20 L=2 nf=1 ad=5.8  as=5.8  pd=40.58 ps=40.58 mult=1

* wire estimate
CWN ncore VSS 2f
CWP pcore VSS 2f
CWS nsrc  VSS 2f

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* With the core off, kick sits at VDD and XMS3 pulls the pfet gates low. Once
* ncore rises, XMS4 holds kick within a few mV of VSS and XMS3 is cut off.
XMS2 kick  VSS   VDD   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1   $ about 0.7 uA pull-up; L=20 fails the ss model bins
XMS4 kick  ncore VSS   VSS sky130_fd_pr__nfet_01v8 W=2    L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1   $ overpowers XMS2 by two decades
XMS3 pcore kick  VSS   VSS sky130_fd_pr__nfet_01v8 W=1    L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* wire estimate
CWK kick VSS 2f

* ----------------------------------------------------------------------------
* Reference diodes
* ----------------------------------------------------------------------------
XMP5 VBN   pcore VDD   VDD sky130_fd_pr__pfet_01v8 W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1
XMNB VBN   VBN   VSS   VSS sky130_fd_pr__nfet_01v8 W=1   L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1   $ interface device
XMN6 VBP   ncore VSS   VSS sky130_fd_pr__nfet_01v8 W=4   L=2   nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPB VBP   VBP   VDD   VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1   $ interface device

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Each replica cascode sits on a resistor drop instead of a replica sink. On
* a constant-gm bias the drop I*R tracks the overdrive of the sinks, so the
* margin over Vdsat holds across corners.
XMP7 VBNC  pcore VDD    VDD sky130_fd_pr__pfet_01v8 W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1
XMNC VBNC  VBNC  nshift VSS sky130_fd_pr__nfet_01v8 W=1   L=0.5 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  $ replica cascode, bulk at VSS as in the users
XRNC nshift VSS  VSS        sky130_fd_pr__res_high_po W=1 L=75 mult=1                                            $ 0.25 V at tt

* VBPC sits only 0.12 V to 0.43 V above VSS and follows VDD, so its sink
* mirrors a wide diode of its own, whose Vdsat is 0.11 V or less.
XMP9 nsink pcore VDD    VDD sky130_fd_pr__pfet_01v8 W=20  L=2   nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1
XMN9 nsink nsink VSS    VSS sky130_fd_pr__nfet_01v8 W=64  L=4   nf=2 ad=9.28  as=18.56 pd=64.58 ps=129.16 mult=1  $ W/L = 16 for a low Vdsat
XMN8 VBPC  nsink VSS    VSS sky130_fd_pr__nfet_01v8 W=64  L=4   nf=2 ad=9.28  as=18.56 pd=64.58 ps=129.16 mult=1  $ L = 4 for output resistance at low Vds
XMPC VBPC  VBPC  pshift VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1  $ replica cascode, bulk at VDD as in the users
XRPC VDD   pshift VSS       sky130_fd_pr__res_high_po W=1 L=88 mult=1                                            $ 0.28 V at tt, top sources at ss_cold against OTA2 cascodes at ff, 1.7 V, 85 C

* wire estimate
CWNS nshift VSS 2f
CWPS pshift VSS 2f
CWSK nsink  VSS 2f

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------
* Bottom plates sit on the rail that each output follows.
XCBN  VBN  VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCBNC VBNC VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCBP  VBP  VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
XCBPC VBPC VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* bottom plate to substrate, estimate
CPBP  VDD VSS 24f
CPBPC VDD VSS 24f

.ends bias
