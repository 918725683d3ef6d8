* ============================================================================
* clockgen.sp    non-overlapping phase generator
* ============================================================================

.subckt clockgen VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE LCLK

* ----------------------------------------------------------------------------
* Clock input
* ----------------------------------------------------------------------------
XMNCK1  ckb    CLK    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  mult=1
XMPCK1  ckb    CLK    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1
XMNCK2  ck     ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  mult=1
XMPCK2  ck     ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------
* The window opens only once P2 has fallen at its own load and a delayed
* copy of it has followed, so the non-overlap holds whatever the load on P2.
* delay
* P1 ends after the clock through four slow inverters, so well after the
* CLK fall that fires the strobe. The latches then decide while the
* adder's bottom plates still hold the sum on its inputs, and P2 resets the
* sum only after the slowest decision. Long devices track the latches'
* speed over the corners.
XMNDL1  cd1    ckb    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.8  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ about 0.5 ns a stage at tt
XMPDL1  cd1    ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.8  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNDL2  cd2    cd1    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.8  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPDL2  cd2    cd1    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.8  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNDL3  cd3    cd2    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.8  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPDL3  cd3    cd2    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.8  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNDL4  ckd    cd3    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.8  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPDL4  ckd    cd3    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.8  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
* window
* The window closes once both ckb and its delayed copy are high, and opens
* as soon as ckb falls, so only the end of P1 waits for the delay.
XMNW1A  n1     ckb    w1n    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1  $ two in series
XMNW1C  w1n    ckd    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1
XMNW1B  n1     p2x    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPW1A  w1m    ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPW1C  w1m    ckd    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPW1B  n1     p2x    w1m    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1

* early pair
XMNE1N  e1n    n1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPE1N  e1n    n1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNE1T  e1t    VDD    n1     VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  $ matches the inverter delay
XMPE1T  e1t    VSS    n1     VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNK1N  e1t    e1n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ weak keeper aligns the pair
XMPK1N  e1t    e1n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMNK1T  e1n    e1t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPK1T  e1n    e1t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMND1E  P1E    e1n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1  $ 0.3 pF
XMPD1E  P1E    e1n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1
XMND1EB P1EB   e1t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPD1EB P1EB   e1t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1

* late pair
XMNL1N  l1n    P1E    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPL1N  l1n    P1E    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNL1T  l1t    P1EB   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPL1T  l1t    P1EB   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNQ1N  l1t    l1n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPQ1N  l1t    l1n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMNQ1T  l1n    l1t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPQ1T  l1n    l1t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMND1   P1     l1n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1  $ 0.6 pF
XMPD1   P1     l1n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=20   L=0.15 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1
XMND1B  P1B    l1t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1
XMPD1B  P1B    l1t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=20   L=0.15 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------
* window
XMNW2A  n2     ck     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNW2B  n2     p1x    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPW2A  w2m    ck     VDD    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPW2B  n2     p1x    w2m    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1

* early pair
XMNE2N  e2n    n2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPE2N  e2n    n2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNE2T  e2t    VDD    n2     VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  $ matches the inverter delay
XMPE2T  e2t    VSS    n2     VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNK2N  e2t    e2n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ weak keeper aligns the pair
XMPK2N  e2t    e2n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMNK2T  e2n    e2t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPK2T  e2n    e2t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMND2E  P2E    e2n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1  $ 0.3 pF
XMPD2E  P2E    e2n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1
XMND2EB P2EB   e2t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPD2EB P2EB   e2t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1

* late pair
XMNL2N  l2n    P2E    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPL2N  l2n    P2E    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNL2T  l2t    P2EB   VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPL2T  l2t    P2EB   VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNQ2N  l2t    l2n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPQ2N  l2t    l2n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMNQ2T  l2n    l2t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPQ2T  l2n    l2t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMND2   P2     l2n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1  $ 0.6 pF
XMPD2   P2     l2n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=20   L=0.15 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1
XMND2B  P2B    l2t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1
XMPD2B  P2B    l2t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=20   L=0.15 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1

* ----------------------------------------------------------------------------
* Non-overlap delay
* ----------------------------------------------------------------------------
* Each window waits for a copy of the other phase delayed by two slow
* inverters, because the phase lines fall faster in the circuit than at the
* check bench's load, and without the delay the gaps were 0.38 ns at ff_hot.
XMNX1A  p2y    P2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPX1A  p2y    P2     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNX1B  p2x    p2y    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPX1B  p2x    p2y    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNX2A  p1y    P1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPX2A  p1y    P1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNX2B  p1x    p1y    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPX2B  p1x    p1y    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1

* ----------------------------------------------------------------------------
* Logic clock and strobe
* ----------------------------------------------------------------------------
* LCLK is the phase 1 window itself, so it rises just ahead of P1.
XMNLK1  lk     n1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPLK1  lk     n1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNLK2  LCLK   lk     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPLK2  LCLK   lk     VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1

* STROBE is high while the clock and a late copy of P2 are both low, so it
* rises with the CLK fall, while P1 still holds the adder on its inputs. It
* falls about 1 ns into P2, so the adder reset to VCM takes up the kick of
* the latch precharge before the sum floats again in P1. A strobe that fell
* with the CLK rise left part of that kick on the sum and narrowed the
* thresholds at ff_hot. The clock input holds it low from the CLK rise on,
* where the late P2 alone would let it pulse.
XMPDL   p2d    P2B    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ slow rise sets how far into P2 the strobe falls
XMNDL   p2d    P2B    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMNSTB  sn     ck     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMNSTC  sn     p2d    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPSTB  stm2   ck     VDD    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1  $ two in series
XMPSTC  sn     p2d    stm2   VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMNST1  st     sn     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPST1  st     sn     VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNST2  STROBE st     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1
XMPST2  STROBE st     VDD    VDD  sky130_fd_pr__pfet_01v8 W=5    L=0.15 nf=1 ad=1.45  as=1.45  pd=10.58 ps=10.58 mult=1

* ----------------------------------------------------------------------------
* Wire estimate
* ----------------------------------------------------------------------------
CW0  ckb  VSS 2f
CW1  ck   VSS 2f
CW2  n1   VSS 2f
CW3  n2   VSS 2f
CW4  e1n  VSS 2f
CW5  e1t  VSS 2f
CW6  e2n  VSS 2f
CW7  e2t  VSS 2f
CW8  l1n  VSS 2f
CW9  l1t  VSS 2f
CW10 l2n  VSS 2f
CW11 l2t  VSS 2f
CW12 w1m  VSS 2f
CW13 w2m  VSS 2f
CW14 lk   VSS 2f
CW15 sn   VSS 2f
CW17 st   VSS 2f
CW18 stm2 VSS 2f
CW19 p2d  VSS 2f
CW20 cd1  VSS 2f
CW21 cd2  VSS 2f
CW22 cd3  VSS 2f
CW23 ckd  VSS 2f
CW24 w1n  VSS 2f
CW25 p1x  VSS 2f
CW26 p1y  VSS 2f
CW27 p2x  VSS 2f
CW28 p2y  VSS 2f

.ends clockgen
