* ============================================================================
* dac.sp     seven-unit capacitive DAC with input sampling
* ============================================================================

.subckt dac VDD VSS VINP VINN VREFP VREFN TOPP TOPN
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 P1 P1B

* ----------------------------------------------------------------------------
* units
* ----------------------------------------------------------------------------
* Each unit is its own instance, so every capacitor and switch draws its own
* mismatch. Never merge them into one instance with m, which shares one draw.
Xu0  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp0 bn0 UP0 UPB0 DN0 DNB0 P1 P1B dac_unit
Xu1  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp1 bn1 UP1 UPB1 DN1 DNB1 P1 P1B dac_unit
Xu2  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp2 bn2 UP2 UPB2 DN2 DNB2 P1 P1B dac_unit
Xu3  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp3 bn3 UP3 UPB3 DN3 DNB3 P1 P1B dac_unit
Xu4  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp4 bn4 UP4 UPB4 DN4 DNB4 P1 P1B dac_unit
Xu5  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp5 bn5 UP5 UPB5 DN5 DNB5 P1 P1B dac_unit
Xu6  VDD VSS VINP VINN VREFP VREFN TOPP TOPN bp6 bn6 UP6 UPB6 DN6 DNB6 P1 P1B dac_unit

* ----------------------------------------------------------------------------
* top plates
* ----------------------------------------------------------------------------
* wire estimate
Cwtp     TOPP    VSS 15f
Cwtn     TOPN    VSS 15f

.ends dac

* ----------------------------------------------------------------------------
* one unit, both sides
* ----------------------------------------------------------------------------
* The bottom plates are ports, so that unit k's plates keep the names bpk and
* bnk inside the DAC, where the on-resistance sweep drives unit 0.
.subckt dac_unit VDD VSS VINP VINN VREFP VREFN TOPP TOPN BOTP BOTN
+ UP UPB DN DNB P1 P1B

* P side
XCup      TOPP    BOTP    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsipn    BOTP    P1      VINP    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1  $ Ron from the ss_cold sweep
XMsipp    BOTP    P1B     VINP    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrppp    BOTP    UPB     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1  $ 1.4 V needs only the pfet, 0.4 V only the nfet
XMrnpn    BOTP    DN      VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1

* N side
XCun      TOPN    BOTN    sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMsinn    BOTN    P1      VINN    VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMsinp    BOTN    P1B     VINN    VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnnn    BOTN    UP      VREFN   VSS  sky130_fd_pr__nfet_01v8_lvt W=2     L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpnp    BOTN    DNB     VREFP   VDD  sky130_fd_pr__pfet_01v8_lvt W=4     L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1

* plate estimate
Cbpp      BOTP    VSS 7.61f
Cbpn      BOTN    VSS 7.61f

.ends dac_unit
