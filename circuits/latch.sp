* ============================================================================
* latch.sp    StrongARM comparator with reference pair and SR latch
* ============================================================================

.subckt latch VDD VSS INP INN REFP REFN STROBE RST_N Q QB

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* STROBE clocks the core directly. The flash gates it with RST_N in one
* buffer shared by all seven latches.

XM0  TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1 $ tail switch

* input pairs
* Each threshold is the tap difference scaled by the gm ratio of the two
* pairs, so a common-mode gap between the sum and the reference gates moves
* it by about the gap over the overdrive. At ss_cold, with the sum near
* 0.85 V, low-Vt pairs start the decision with about 0.2 V of overdrive and
* standard ones with about 0.1 V (vth 0.62 V against 0.73 V). In a short
* whole run at ss_cold, -0.5 FS, they made no decision two codes off the sum
* where standard pairs made one, although the flash bench reads their
* thresholds wider at every corner.
XM1A XA INP  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1 $ 3.2 um2 per device sets the offset, L = 0.5 for speed
XM1B XB INN  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1
XM2A XA GREFN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1
XM2B XB GREFP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1

* reference isolation
* The latch clock pulls the sum nodes' common mode down by the gate charge of
* seven signal pairs, more than the integrator outputs behind the adder can
* hold within the decision. Each reference gate sits behind a slow resistor
* on a small capacitor, so it drops by about as much and both pairs keep
* nearly equal gm through the decision. The capacitor sets the threshold
* scale, which falls as it shrinks.
XRRP REFP GREFP VSS sky130_fd_pr__res_high_po W=0.5 L=75 mult=1 $ about 50 kohm
XRRN REFN GREFN VSS sky130_fd_pr__res_high_po W=0.5 L=75 mult=1
XCRP GREFP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 $ 3 um narrows the thresholds at ff_hot, 5.5 um widens them at ss_cold
XCRN GREFN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1

* regeneration
XM3A OA OB XA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XM3B OB OA XB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XM4A OA OB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XM4B OB OA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* precharge
* XA and XB need no precharge devices of their own. Both are pulled to 0 V at
* the end of every decision and come up through XM3A and XM3B alike.
XM5A OA STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1
XM5B OB STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* NAND pair set by the falling output, reset through the QB gate. Both outputs
* dip together before a slow decision, so a ratioed set device would glitch
* Q. OA and OB drive the bottom device of each stack, whose drain sits at VSS
* while the core precharges, so their load hardly follows the held state.

* Q = NAND(OA, QB)
XS1A Q   OA    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS1B Q   QB    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS1C Q   QB    SQ  VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS1D SQ  OA    VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1

* QB = NAND(OB, Q, RST_N)
XS2A QB  OB    VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS2B QB  Q     VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS2C QB  RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS2D QB  RST_N SR1 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS2E SR1 Q     SR2 VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1
XS2F SR2 OB    VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 mult=1

* wire estimate
CW1  XA   VSS 2f
CW2  XB   VSS 2f
CW3  OA   VSS 2f
CW4  OB   VSS 2f
CW5  TAIL VSS 2f
CW6  Q    VSS 2f
CW7  QB   VSS 2f

.ends latch
