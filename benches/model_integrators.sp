model_integrators: both integrators, period by period, for the behavioural model
* ============================================================================
* model_integrators.sp    integrator steps for the model's parameters
* ============================================================================

.include ../circuits/bias.sp
.include ../circuits/integrator1.sp
.include drive.sp
.include ../circuits/integrator2.sp
.include ../circuits/adder.sp

.param vin_cm = 0.9
.param tper   = 62.5n
.param steps  = 7
.param fine_period = 4
.csparam tstop={(steps + 1) * tper + 26n}

* ----------------------------------------------------------------------------
* Supplies, references and common modes
* ----------------------------------------------------------------------------
* The common modes come through 5 kohm onto about 10 pF, as the ladder taps
* deliver them.

vvdd    VDD      0  {vdd}
vvrefp  refp_src 0  {vrefp}
rrefp   refp_src VREFP 10
vvrefn  refn_src 0  {vrefn}
rrefn   refn_src VREFN 10
vvcm    vcm_src  0  0.9
rvcm    vcm_src  VCM   5k
xccm    VCM      0  sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
vvcmi   vcmi_src 0  0.5
rvcmi   vcmi_src VCMI  5k
xccmi   VCMI     0  sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* input at zero differential
vinp    inp_src  0  {vin_cm}
rinp    inp_src  VINP  100
vinn    inn_src  0  {vin_cm}
rinn    inn_src  VINN  100

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Edges at the mid-rail times of the clock generator at tt, 1.5 ns earlier:
* P1 1.0 ns to 32.54 ns and P2 33.94 ns to 62.09 ns, each early phase 0.4 ns
* ahead of its late phase.

vp1     p1_src   0  pulse(0 {vdd} 0.9n   0.2n 0.2n 31.34n {tper})
vp1b    p1b_src  0  pulse({vdd} 0 0.9n   0.2n 0.2n 31.34n {tper})
vp1e    p1e_src  0  pulse(0 {vdd} 0.5n   0.2n 0.2n 31.34n {tper})
vp1eb   p1eb_src 0  pulse({vdd} 0 0.5n   0.2n 0.2n 31.34n {tper})
vp2     p2_src   0  pulse(0 {vdd} 33.84n 0.2n 0.2n 27.95n {tper})
vp2b    p2b_src  0  pulse({vdd} 0 33.84n 0.2n 0.2n 27.95n {tper})
vp2e    p2e_src  0  pulse(0 {vdd} 33.44n 0.2n 0.2n 27.95n {tper})
vp2eb   p2eb_src 0  pulse({vdd} 0 33.44n 0.2n 0.2n 27.95n {tper})
rp1     p1_src   P1    50
rp1b    p1b_src  P1B   50
rp1e    p1e_src  P1E   50
rp1eb   p1eb_src P1EB  50
rp2     p2_src   P2    50
rp2b    p2b_src  P2B   50
rp2e    p2e_src  P2E   50
rp2eb   p2eb_src P2EB  50

* Reset holds period 0 and is released in P1 of period 1.
vrst    rst_src  0  pwl(0 0 {tper + 10n} 0 {tper + 11n} {vdd})
rrst    rst_src  RST_N 50

* ----------------------------------------------------------------------------
* Unit selection
* ----------------------------------------------------------------------------
* SEL changes 20 ns into the period whose P2 it drives. With Vin at zero
* each selected unit moves Vo1 by -1/14 V and each other unit by +1/14 V.
*
*   period       1      2      3      4      5      6      7
*   units        none   all    all    none   0      all    none
*   Vo1 after    +0.5   0      -0.5   0      +.357  -.143  +.357
*
* Period 4 is the full-scale step of integrator 1, from -0.5 V to 0, and of
* integrator 2, which integrates the -0.5 V held in its P1.

vsel0   sel0_src 0  pwl(0 0 {2*tper + 20n} 0 {2*tper + 20.2n} {vdd} {4*tper + 20n} {vdd} {4*tper + 20.2n} 0
+       {5*tper + 20n} 0 {5*tper + 20.2n} {vdd} {7*tper + 20n} {vdd} {7*tper + 20.2n} 0)
vsel    sel_src  0  pwl(0 0 {2*tper + 20n} 0 {2*tper + 20.2n} {vdd} {4*tper + 20n} {vdd} {4*tper + 20.2n} 0
+       {6*tper + 20n} 0 {6*tper + 20.2n} {vdd} {7*tper + 20n} {vdd} {7*tper + 20.2n} 0)
rsel0   sel0_src SEL0 50
rsel1   sel_src  SEL1 50
rsel2   sel_src  SEL2 50
rsel3   sel_src  SEL3 50
rsel4   sel_src  SEL4 50
rsel5   sel_src  SEL5 50
rsel6   sel_src  SEL6 50

* The logic gates each selection with P2 and drives the unit's switches.
xdrv0   SEL0 P2 UP0 UPB0 DN0 DNB0 drive
xdrv1   SEL1 P2 UP1 UPB1 DN1 DNB1 drive
xdrv2   SEL2 P2 UP2 UPB2 DN2 DNB2 drive
xdrv3   SEL3 P2 UP3 UPB3 DN3 DNB3 drive
xdrv4   SEL4 P2 UP4 UPB4 DN4 DNB4 drive
xdrv5   SEL5 P2 UP5 UPB5 DN5 DNB5 drive
xdrv6   SEL6 P2 UP6 UPB6 DN6 DNB6 drive

* Time points every 0.3 ns through the settling tails of the full-scale
* steps, for the settling fit. Elsewhere the step control spaces them as
* the circuit needs.
vfine   fine     0  pwl(0 0 {fine_period*tper + 35.0n} 0 {fine_period*tper + 35.3n} 0 {fine_period*tper + 35.6n} 0 {fine_period*tper + 35.9n} 0 {fine_period*tper + 36.2n} 0
+       {fine_period*tper + 36.5n} 0 {fine_period*tper + 36.8n} 0 {fine_period*tper + 37.1n} 0 {fine_period*tper + 37.4n} 0 {fine_period*tper + 37.7n} 0
+       {fine_period*tper + 38.0n} 0 {fine_period*tper + 38.3n} 0 {fine_period*tper + 38.6n} 0 {fine_period*tper + 38.9n} 0 {fine_period*tper + 39.2n} 0
+       {fine_period*tper + 39.5n} 0 {fine_period*tper + 39.8n} 0 {fine_period*tper + 40.1n} 0 {fine_period*tper + 40.4n} 0 {fine_period*tper + 40.7n} 0
+       {fine_period*tper + 41.0n} 0 {fine_period*tper + 41.3n} 0 {fine_period*tper + 41.6n} 0 {fine_period*tper + 41.9n} 0 {fine_period*tper + 42.2n} 0
+       {fine_period*tper + 42.5n} 0 {fine_period*tper + 42.8n} 0 {fine_period*tper + 43.1n} 0 {fine_period*tper + 43.4n} 0 {fine_period*tper + 43.7n} 0
+       {fine_period*tper + 44.0n} 0 {fine_period*tper + 44.3n} 0 {fine_period*tper + 44.6n} 0 {fine_period*tper + 44.9n} 0 {fine_period*tper + 45.2n} 0
+       {fine_period*tper + 45.5n} 0 {fine_period*tper + 45.8n} 0 {fine_period*tper + 46.1n} 0 {fine_period*tper + 46.4n} 0 {fine_period*tper + 46.7n} 0
+       {fine_period*tper + 47.0n} 0)
rfine   fine     0  1k

* ----------------------------------------------------------------------------
* Integrators and their loads
* ----------------------------------------------------------------------------
* Integrator 1 drives integrator 2 and the adder, and integrator 2 drives the
* adder, as in the modulator. The flash is left out: its latch gates load
* only the adder's sum nodes, which float in P1, and it would triple the
* cost of every time point.

xbias   VDD 0 VBP VBPC VBN VBNC bias
xint1   VDD 0 VINP VINN VREFP VREFN VCM VCMI UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+       DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6
+       P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N O1P O1N VBP VBPC VBN VBNC integrator1
xint2   VDD 0 O1P O1N VCM VCMI P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N
+       O2P O2N VBP VBPC VBN VBNC integrator2
xadd    VDD 0 VINP VINN O1P O1N O2P O2N VCM SUMP SUMN P1 P1B P2 P2B adder

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The gains and offsets hang on tens of microvolts at the summing nodes.
* With the default reltol of 1e-3 those scattered by hundreds of microvolts
* from period to period, at 1e-4 and 1e-5 they agreed within a few. A trtol
* of 20 in place of 7 halved the time points and moved the gain by 1 %.

.options klu reltol=1e-4 trtol=20

.control
save O1P O1N O2P O2N xint1.sump xint1.sumn xint2.sump xint2.sumn
save xint1.xdac.bp0 xint1.xdac.bn0 xint2.botp xint2.botn xint1.topp xint1.topn xint2.topp xint2.topn
save SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 P2 P2E VCM VCMI VREFP VREFN
tran 0.1n $&tstop 0 5n

* unit and integrating capacitors of integrator 1, with the sample's mismatch
let unit_p0 = @c.xint1.xdac.xu0.xcup.c1[capacitance]
let unit_n0 = @c.xint1.xdac.xu0.xcun.c1[capacitance]
let unit_p1 = @c.xint1.xdac.xu1.xcup.c1[capacitance]
let unit_n1 = @c.xint1.xdac.xu1.xcun.c1[capacitance]
let unit_p2 = @c.xint1.xdac.xu2.xcup.c1[capacitance]
let unit_n2 = @c.xint1.xdac.xu2.xcun.c1[capacitance]
let unit_p3 = @c.xint1.xdac.xu3.xcup.c1[capacitance]
let unit_n3 = @c.xint1.xdac.xu3.xcun.c1[capacitance]
let unit_p4 = @c.xint1.xdac.xu4.xcup.c1[capacitance]
let unit_n4 = @c.xint1.xdac.xu4.xcun.c1[capacitance]
let unit_p5 = @c.xint1.xdac.xu5.xcup.c1[capacitance]
let unit_n5 = @c.xint1.xdac.xu5.xcun.c1[capacitance]
let unit_p6 = @c.xint1.xdac.xu6.xcup.c1[capacitance]
let unit_n6 = @c.xint1.xdac.xu6.xcun.c1[capacitance]
let integ_p0 = @c.xint1.xcip0.c1[capacitance]
let integ_n0 = @c.xint1.xcin0.c1[capacitance]
let integ_p1 = @c.xint1.xcip1.c1[capacitance]
let integ_n1 = @c.xint1.xcin1.c1[capacitance]
let integ_p2 = @c.xint1.xcip2.c1[capacitance]
let integ_n2 = @c.xint1.xcin2.c1[capacitance]
let integ_p3 = @c.xint1.xcip3.c1[capacitance]
let integ_n3 = @c.xint1.xcin3.c1[capacitance]
let integ_p4 = @c.xint1.xcip4.c1[capacitance]
let integ_n4 = @c.xint1.xcin4.c1[capacitance]
let integ_p5 = @c.xint1.xcip5.c1[capacitance]
let integ_n5 = @c.xint1.xcin5.c1[capacitance]
let integ_p6 = @c.xint1.xcip6.c1[capacitance]
let integ_n6 = @c.xint1.xcin6.c1[capacitance]
let integ_p7 = @c.xint1.xcip7.c1[capacitance]
let integ_n7 = @c.xint1.xcin7.c1[capacitance]
let integ_p8 = @c.xint1.xcip8.c1[capacitance]
let integ_n8 = @c.xint1.xcin8.c1[capacitance]
let integ_p9 = @c.xint1.xcip9.c1[capacitance]
let integ_n9 = @c.xint1.xcin9.c1[capacitance]
let integ_p10 = @c.xint1.xcip10.c1[capacitance]
let integ_n10 = @c.xint1.xcin10.c1[capacitance]
let integ_p11 = @c.xint1.xcip11.c1[capacitance]
let integ_n11 = @c.xint1.xcin11.c1[capacitance]
let integ_p12 = @c.xint1.xcip12.c1[capacitance]
let integ_n12 = @c.xint1.xcin12.c1[capacitance]
let integ_p13 = @c.xint1.xcip13.c1[capacitance]
let integ_n13 = @c.xint1.xcin13.c1[capacitance]
print unit_p0 unit_n0 unit_p1 unit_n1 unit_p2 unit_n2 unit_p3 unit_n3 unit_p4 unit_n4 unit_p5 unit_n5 unit_p6 unit_n6
print integ_p0 integ_n0 integ_p1 integ_n1 integ_p2 integ_n2 integ_p3 integ_n3 integ_p4 integ_n4 integ_p5 integ_n5 integ_p6 integ_n6
print integ_p7 integ_n7 integ_p8 integ_n8 integ_p9 integ_n9 integ_p10 integ_n10 integ_p11 integ_n11 integ_p12 integ_n12 integ_p13 integ_n13

set wr_singlescale
set wr_vecnames
wrdata integrators.txt O1P O1N O2P O2N xint1.sump xint1.sumn xint2.sump xint2.sumn xint1.xdac.bp0 xint1.xdac.bn0 xint2.botp xint2.botn xint1.topp xint1.topn xint2.topp xint2.topn SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 P2 P2E VCM VCMI VREFP VREFN
quit
.endc

.end
