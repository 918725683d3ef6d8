* ============================================================================
* latch.sp    StrongARM comparator with reference pair and SR latch
* ============================================================================

.subckt latch VDD VSS INP INN REFP REFN STROBE RST_N Q QB

* ----------------------------------------------------------------------------
* Strobe gating
* ----------------------------------------------------------------------------
* The comparator clock is STROBE and RST_N, so a held reset keeps the core in
* precharge and the SR latch sees no decision.

XMG1 CKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMG2 CKB RST_N  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMG3 CKB STROBE GMID VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMG4 GMID RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XMG5 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 $ drives tail and four precharge gates
XMG6 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------

XM0  TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 mult=1 $ tail switch

* input pairs
XM1A XA INP  TAIL VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1 $ 3.2 um2 per device sets the offset, L = 0.5 for speed
XM1B XB INN  TAIL VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1
XM2A XA GREFN TAIL VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1
XM2B XB GREFP TAIL VSS sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2 ad=0.93 as=1.86 pd=7.56 ps=13.96 mult=1

* reference isolation
* The sum nodes float while the latches fire, so their common mode drops with
* the gate charge of the signal pair. Each reference gate gets one adder unit
* of its own behind a slow resistor, so it drops by the same amount and both
* pairs keep equal gm through the decision.
XRRP REFP GREFP VSS sky130_fd_pr__res_high_po W=0.5 L=75 mult=1 $ about 50 kohm, 8 ns with the unit
XRRN REFN GREFN VSS sky130_fd_pr__res_high_po W=0.5 L=75 mult=1
XCRP GREFP VSS sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1 $ below a unit, as the sum nodes also drop through the switches
XCRN GREFN VSS sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5 MF=1

* regeneration
XM3A OA OB XA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XM3B OB OA XB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XM4A OA OB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XM4B OB OA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* precharge
XM5A OA CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1
XM5B OB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1
XM6A XA CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1
XM6B XB CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1

* ----------------------------------------------------------------------------
* SR latch
* ----------------------------------------------------------------------------
* OA and OB see only a pair of equal inverters, because the gates of a latch
* that holds a state load its two inputs unequally and add an offset that
* follows the last decision.

XI1A SA OA VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XI1B SA OA VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XI2A SB OB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XI2B SB OB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XI3A RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XI3B RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=1

* QB = NOR(SA, Q)
XN1A PQ1 SA  VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XN1B QB  Q   PQ1 VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=1
XN1C QB  SA  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XN1D QB  Q   VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* Q = NOR(SB, QB, RST)
XN2A PB1 RST VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XN2B PB2 SB  PB1 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XN2C Q   QB  PB2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XN2D Q   SB  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XN2E Q   QB  VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XN2F Q   RST VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1

* wire estimate
CW1 XA   VSS 2f
CW2 XB   VSS 2f
CW3 OA   VSS 2f
CW4 OB   VSS 2f
CW5 TAIL VSS 2f
CW6 CK   VSS 3f
CW7 SA   VSS 2f
CW8 SB   VSS 2f
CW9 Q    VSS 2f
CW10 QB  VSS 2f

.ends latch
