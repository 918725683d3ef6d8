integrator1_step: settling of the first integrator after a full-scale DAC step
* ============================================================================
* integrator1_step.sp    settling after a full-scale DAC step
* ============================================================================

.include ../circuits/bias.sp
.include ../circuits/integrator1.sp
.include drive.sp

.param vin_cm=0.9
.param tclk=62.5n

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------
Vdd   VDD   0      {vdd}
Vrp   vrp   0      {vrefp}
Vrn   vrn   0      {vrefn}
Rrp   vrp   VREFP  10
Rrn   vrn   VREFN  10

* common modes as the ladder taps deliver them
Vcm   vcm0  0      0.9
Vcmi  vcmi0 0      0.5
Rcm   vcm0  VCM    5k
Rcmi  vcmi0 VCMI   5k
XCcm  VCM   0      sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCcmi VCMI  0      sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* input at zero differential
Vinp  vinp0 0      {vin_cm}
Vinn  vinn0 0      {vin_cm}
Rinp  vinp0 VINP   100
Rinn  vinn0 VINN   100

* ----------------------------------------------------------------------------
* clock phases, 0.2 ns edges through 50 ohm
* ----------------------------------------------------------------------------
Vp1   p1s   0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 29.3n {tclk})
Vp1b  p1bs  0 PULSE({vdd} 0 0.9n 0.2n 0.2n 29.3n {tclk})
Vp1e  p1es  0 PULSE(0 {vdd} 0.9n 0.2n 0.2n 28.8n {tclk})
Vp1eb p1ebs 0 PULSE({vdd} 0 0.9n 0.2n 0.2n 28.8n {tclk})
Vp2   p2s   0 PULSE(0 {vdd} 31.4n 0.2n 0.2n 30.3n {tclk})
Vp2b  p2bs  0 PULSE({vdd} 0 31.4n 0.2n 0.2n 30.3n {tclk})
Vp2e  p2es  0 PULSE(0 {vdd} 31.4n 0.2n 0.2n 30.0n {tclk})
Vp2eb p2ebs 0 PULSE({vdd} 0 31.4n 0.2n 0.2n 30.0n {tclk})
Rp1   p1s   P1    50
Rp1b  p1bs  P1B   50
Rp1e  p1es  P1E   50
Rp1eb p1ebs P1EB  50
Rp2   p2s   P2    50
Rp2b  p2bs  P2B   50
Rp2e  p2es  P2E   50
Rp2eb p2ebs P2EB  50

* Reset is released in P1 of the third period.
Vrst  rsts  0 PWL(0 0 126n 0 126.2n {vdd})
Rrst  rsts  RST_N 50

* ----------------------------------------------------------------------------
* selection, 1.5 ns after P2 rises
* ----------------------------------------------------------------------------
* All units high in the fourth period and low in the fifth, so the fifth P2
* sees a full-scale step from +1 V to -1 V of DAC level.
Vsel  sels  0 PWL(0 0 220.4n 0 220.6n {vdd} 282.9n {vdd} 283.1n 0)
xdrv  sels  P2 upd upbd dnd dnbd drive
Rup   upd   UP    50
Rupb  upbd  UPB   50
Rdn   dnd   DN    50
Rdnb  dnbd  DNB   50

* ----------------------------------------------------------------------------
* device under test and its load
* ----------------------------------------------------------------------------
xbias VDD 0 VBP VBPC VBN VBNC bias
xdut  VDD 0 VINP VINN VREFP VREFN VCM VCMI UP UP UP UP UP UP UP UPB UPB UPB UPB UPB UPB UPB
+ DN DN DN DN DN DN DN DNB DNB DNB DNB DNB DNB DNB
+ P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N OUTP OUTN VBP VBPC VBN VBNC integrator1
xload VDD 0 OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B integrator1_load

* Integrator 2 samples on Cs2 in P1. The adder branch is four units into a
* summing node that holds three more units of the other branches.
.subckt integrator1_load VDD VSS OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B
XCs2p  s2tp  s2bp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XCs2n  s2tn  s2bn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
Cbs2p  s2bp  VSS  9f
Cbs2n  s2bn  VSS  9f
XMa1n  s2bp  P1   OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa1p  s2bp  P1B  OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa2n  s2bn  P1   OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa2p  s2bn  P1B  OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa3n  s2tp  P1E  VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa3p  s2tp  P1EB VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa4n  s2tn  P1E  VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa4p  s2tn  P1EB VCMI VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa5n  s2bp  P2   VCM  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa5p  s2bp  P2B  VCM  VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa6n  s2bn  P2   VCM  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa6p  s2bn  P2B  VCM  VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa7n  adbp  P1   OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa7p  adbp  P1B  OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa8n  adbn  P1   OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa8p  adbn  P1B  OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa9n  adsp  P2   VCM  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa9p  adsp  P2B  VCM  VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMa10n adsn  P2   VCM  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMa10p adsn  P2B  VCM  VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XCa0p  adsp  adbp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa1p  adsp  adbp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa2p  adsp  adbp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa3p  adsp  adbp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa0n  adsn  adbn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa1n  adsn  adbn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa2n  adsn  adbn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCa3n  adsn  adbn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCo0p  adsp  VCM  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCo1p  adsp  VCM  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCo2p  adsp  VCM  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCo0n  adsn  VCM  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCo1n  adsn  VCM  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCo2n  adsn  VCM  sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
* plate estimate
Cbap   adbp  VSS  18f
Cban   adbn  VSS  18f
* wire estimate
Cwsp   adsp  VSS  20f
Cwsn   adsn  VSS  20f
.ends integrator1_load

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
.options method=gear maxord=2
.save v(OUTP) v(OUTN)

.control
tran 0.02n 313n 0 0.02n
let vout = v(outp) - v(outn)

* fifth period: P2 rises at 281.5 ns and falls at 311.9 ns
meas tran start_v find vout at=281.5n
meas tran final_v find vout at=311.5n
let limit = 0.0005
let err = abs(vout - final_v)
meas tran last_out when err=limit fall=last from=281.5n to=311.5n
let settle = (last_out - 281.5e-9) * 1e9
let step = (final_v - start_v) * 1e3
echo "step_mv = $&step"
echo "final_v = $&final_v"
echo "settle_ns = $&settle"
.endc
.end
