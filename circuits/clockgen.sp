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
* delay
* P1 ends once a slow copy of the inverted clock has risen, about 2 ns after
* the CLK fall that fires the strobe, so the latches decide while the adder's
* bottom plates still hold the sum. One long pull-up sets the delay and tracks
* the latches' speed over the corners. Its fall at the CLK rise is fast and
* plays no part, because the window opens on ckb alone.
XMNDL   ckd    ck     VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPDL   ckd    ck     VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=1.7  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ sets strobe_lead
* window
* The window is high while ckb is low, or ckd has not yet risen, and the
* delayed P2 is low.
XMNW1A  n1     ckb    w1n    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1  $ two in series
XMNW1C  w1n    ckd    VSS    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1
XMNW1B  n1     p2x    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPW1A  w1m    ckb    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPW1C  w1m    ckd    VDD    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPW1B  n1     p2x    w1m    VDD  sky130_fd_pr__pfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
* early pair
* An inverter and a transmission gate of equal delay make the complementary
* nodes from one node, which keeps them aligned without keepers.
XMNE1N  e1n    n1     VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPE1N  e1n    n1     VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNE1T  e1t    VDD    n1     VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  $ matches the inverter delay
XMPE1T  e1t    VSS    n1     VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMND1E  P1E    e1n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1  $ 0.3 pF
XMPD1E  P1E    e1n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1
XMND1EB P1EB   e1t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPD1EB P1EB   e1t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1
* late pair
* made from P1E alone in the same way, so P1EB drives no gate here
XMNL1N  l1n    P1E    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPL1N  l1n    P1E    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNL1T  l1t    VDD    P1E    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  $ matches the inverter delay
XMPL1T  l1t    VSS    P1E    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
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
XMND2E  P2E    e2n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1  $ 0.3 pF
XMPD2E  P2E    e2n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1
XMND2EB P2EB   e2t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=1
XMPD2EB P2EB   e2t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=10   L=0.15 nf=1 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=1
* late pair
XMNL2N  l2n    P2E    VSS    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1
XMPL2N  l2n    P2E    VDD    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMNL2T  l2t    VDD    P2E    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1  $ matches the inverter delay
XMPL2T  l2t    VSS    P2E    VDD  sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58  ps=5.58  mult=1
XMND2   P2     l2n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1  $ 0.6 pF
XMPD2   P2     l2n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=20   L=0.15 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1
XMND2B  P2B    l2t    VSS    VSS  sky130_fd_pr__nfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1
XMPD2B  P2B    l2t    VDD    VDD  sky130_fd_pr__pfet_01v8 W=20   L=0.15 nf=1 ad=5.8   as=5.8   pd=40.58 ps=40.58 mult=1

* ----------------------------------------------------------------------------
* Non-overlap delay
* ----------------------------------------------------------------------------
* Each window waits for the other phase through one slow inverter of its
* complement, because the phase lines fall faster in the circuit than at the
* check bench's load. The long pull-downs set the gaps.
XMNX1   p2x    P2B    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1.8  nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ P2 to P1 gap
XMPX1   p2x    P2B    VDD    VDD  sky130_fd_pr__pfet_01v8 W=0.84 L=0.5  nf=1 ad=0.244 as=0.244 pd=2.26  ps=2.26  mult=1
XMNX2   p1x    P1B    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=2    nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1  $ P1 to P2 gap
XMPX2   p1x    P1B    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.5  nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1

* ----------------------------------------------------------------------------
* Logic clock and strobe
* ----------------------------------------------------------------------------
* LCLK follows the early phase 1 node, so it switches with P1E.
XMNLK   LCLK   e1n    VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42  ps=1.42  mult=1
XMPLK   LCLK   e1n    VDD    VDD  sky130_fd_pr__pfet_01v8 W=1    L=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58  mult=1

* STROBE is high while the clock and P2 are both low, so it rises with the
* CLK fall, while P1 still holds the adder on its inputs, and falls as P2
* rises. The latch precharge then kicks the adder's top plates while their
* P2 reset to VCM closes, and the solver walks the precharge within the
* burst of time steps of P2 rising. A strobe that fell with the CLK rise left
* part of that kick on the sum and narrowed the thresholds at ff_hot. The
* clock input holds it low from the CLK rise on. The gate drives the flash's
* strobe buffer directly.
XMNSTB  STROBE ck     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1
XMNSTC  STROBE P2     VSS    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58  mult=1
XMPSTB  stm    ck     VDD    VDD  sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1  $ two in series
XMPSTC  STROBE P2     stm    VDD  sky130_fd_pr__pfet_01v8 W=8    L=0.15 nf=1 ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=1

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
CW14 stm  VSS 2f
CW15 ckd  VSS 2f
CW16 w1n  VSS 2f
CW17 p1x  VSS 2f
CW18 p2x  VSS 2f

.ends clockgen
