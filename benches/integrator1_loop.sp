integrator1_loop: loop gain of the first integrator in both phases
* ============================================================================
* integrator1_loop.sp    loop gain and margins in both phases
* ============================================================================

.include ../circuits/bias.sp
.include ../circuits/integrator1.sp
.include drive.sp

.param vin_cm=0.9
.param tclk=62.5n

* ----------------------------------------------------------------------------
* supplies, references and common modes
* ----------------------------------------------------------------------------
Vdd   VDD   0      {vdd}
Vcm   vcm0  0      0.9
Vcmi  vcmi0 0      0.5
Rcm   vcm0  VCM    5k
Rcmi  vcmi0 VCMI   5k
XCcm  VCM   0      sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
XCcmi VCMI  0      sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
Vrp   vrp   0      {vrefp}
Vrn   vrn   0      {vrefn}
Rrp   vrp   VREFP  10
Rrn   vrn   VREFN  10

* zero differential input
Vinp  vinp0 0      {vin_cm}
Vinn  vinn0 0      {vin_cm}
Rinp  vinp0 VINP   100
Rinn  vinn0 VINN   100

* ----------------------------------------------------------------------------
* clock phases, 0.2 ns edges through 50 ohm
* ----------------------------------------------------------------------------
* The DC values serve the AC runs, which hold one phase static.
Vp1    p1s    0 DC 0     PULSE(0 {vdd} 0.9n 0.2n 0.2n 29.3n {tclk})
Vp1b   p1bs   0 DC {vdd} PULSE({vdd} 0 0.9n 0.2n 0.2n 29.3n {tclk})
Vp1e   p1es   0 DC 0     PULSE(0 {vdd} 0.9n 0.2n 0.2n 28.8n {tclk})
Vp1eb  p1ebs  0 DC {vdd} PULSE({vdd} 0 0.9n 0.2n 0.2n 28.8n {tclk})
Vp2    p2s    0 DC 0     PULSE(0 {vdd} 31.4n 0.2n 0.2n 30.3n {tclk})
Vp2b   p2bs   0 DC {vdd} PULSE({vdd} 0 31.4n 0.2n 0.2n 30.3n {tclk})
Vp2e   p2es   0 DC 0     PULSE(0 {vdd} 31.4n 0.2n 0.2n 30.0n {tclk})
Vp2eb  p2ebs  0 DC {vdd} PULSE({vdd} 0 31.4n 0.2n 0.2n 30.0n {tclk})
Rp1    p1s    P1    50
Rp1b   p1bs   P1B   50
Rp1e   p1es   P1E   50
Rp1eb  p1ebs  P1EB  50
Rp2    p2s    P2    50
Rp2b   p2bs   P2B   50
Rp2e   p2es   P2E   50
Rp2eb  p2ebs  P2EB  50

* Reset is released in P1 of the third period.
Vrst   rsts   0 DC 0 PWL(0 0 126n 0 126.2n {vdd})
Rrst   rsts   RST_N 50

* ----------------------------------------------------------------------------
* selection, 1.5 ns after P2 rises
* ----------------------------------------------------------------------------
* The summing nodes leave reset at VCMI and reach VCMI + 0.9 V - vin_cm only
* over some ten periods, so the units alternate low and high for ten periods
* first, which keeps the output near zero. Then they are low, high, high,
* low, low. The output steps by a full-scale 0.5 V in every P2, and the last
* P2 ends on a step from 0 to +0.5 V, where a common-mode error of the CMFB
* shows most.
Vsel  sels  0 DC 0 PWL(0 0 220.3n 0 220.5n {vdd} 282.8n {vdd} 283.0n 0 345.3n 0 345.5n {vdd} 407.8n {vdd} 408.0n 0 470.3n 0 470.5n {vdd} 532.8n {vdd} 533.0n 0 595.3n 0 595.5n {vdd} 657.8n {vdd} 658.0n 0 720.3n 0 720.5n {vdd} 782.8n {vdd} 783.0n 0 845.3n 0 845.5n {vdd} 970.3n {vdd} 970.5n 0)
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
xcs2  VDD 0 OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B sampling_branch
xadd  VDD 0 OUTP OUTN VCM P1 P1B P2 P2B adder_branch4

* Integrator 2 samples on Cs2 in P1.
.subckt sampling_branch VDD VSS OUTP OUTN VCM VCMI P1 P1B P1E P1EB P2 P2B
XCsp stp sbp sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XMs1pn sbp P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMs1pp sbp P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMs2pn sbp P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMs2pp sbp P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMs3pn stp P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XCsn stn sbn sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1
XMs1nn sbn P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMs1np sbn P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMs2nn sbn P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMs2np sbn P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMs3nn stn P1E VCMI VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
* plate estimate
Cbsp  sbp VSS 9f
Cbsn  sbn VSS 9f
.ends sampling_branch

* The adder branch of Vo1 is four units into a summing node that holds the
* three units of the other branches.
.subckt adder_branch4 VDD VSS OUTP OUTN VCM P1 P1B P2 P2B
XMbpn abp P1 OUTP VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMbpp abp P1B OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrpn asp P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrpp asp P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XCap0 asp abp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCap1 asp abp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCap2 asp abp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCap3 asp abp sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCop0 asp VCM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCop1 asp VCM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCop2 asp VCM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMbnn abn P1 OUTN VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMbnp abn P1B OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XMrnn asn P2 VCM VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1
XMrnp asn P2B VCM VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1
XCan0 asn abn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCan1 asn abn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCan2 asn abn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCan3 asn abn sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCon0 asn VCM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCon1 asn VCM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XCon2 asn VCM sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
* plate estimate
Cbap  abp VSS 18.4f
Cban  abn VSS 18.4f
* wire estimate
Cwsp  asp VSS 20f
Cwsn  asn VSS 20f
.ends adder_branch4

* ----------------------------------------------------------------------------
* operating-point holds
* ----------------------------------------------------------------------------
* Each node that no element fixes at DC is held at its transient value through
* 1 Tohm. The charges of the integrating and sense capacitors are held by an
* inductor in series with the plate voltage, a short at DC and open in the AC
* runs. In the transient the series resistor is 1e15 and the inductor 1 pH,
* because a large inductor there stalls the time step.
Rh0   xdut.sump          h0   1T
Vh0   h0   0 0
Rh1   xdut.sumn          h1   1T
Vh1   h1   0 0
Rh2   xdut.cmc           h2   1T
Vh2   h2   0 0
Rh3   xdut.topp          h3   1T
Vh3   h3   0 0
Rh4   xdut.topn          h4   1T
Vh4   h4   0 0
Rh5   xdut.xcmfb.rapt    h5   1T
Vh5   h5   0 0
Rh6   xdut.xcmfb.rapb    h6   1T
Vh6   h6   0 0
Rh7   xdut.xcmfb.rant    h7   1T
Vh7   h7   0 0
Rh8   xdut.xcmfb.ranb    h8   1T
Vh8   h8   0 0
Rh9   xdut.xcmfb.rbpt    h9   1T
Vh9   h9   0 0
Rh10  xdut.xcmfb.rbpb    h10  1T
Vh10  h10  0 0
Rh11  xdut.xcmfb.rbnt    h11  1T
Vh11  h11  0 0
Rh12  xdut.xcmfb.rbnb    h12  1T
Vh12  h12  0 0
Rh13  xcs2.stp           h13  1T
Vh13  h13  0 0
Rh14  xcs2.stn           h14  1T
Vh14  h14  0 0
Rh15  xadd.asp           h15  1T
Vh15  h15  0 0
Rh16  xadd.asn           h16  1T
Vh16  h16  0 0
Rq0  xdut.sump  q0a 1e15
Lq0  q0a q0b 1e-12
Vq0  q0b OUTP 0
Rq1  xdut.sumn  q1a 1e15
Lq1  q1a q1b 1e-12
Vq1  q1b OUTN 0
Rq2  xdut.cmc   q2a 1e15
Lq2  q2a q2b 1e-12
Vq2  q2b OUTP 0
Rq3  xdut.cmc   q3a 1e15
Lq3  q3a q3b 1e-12
Vq3  q3b OUTN 0

* ----------------------------------------------------------------------------
* loop probes
* ----------------------------------------------------------------------------
* AC currents only, so the operating point is untouched. The differential port
* pairs are driven in antiphase and the common-mode pair in phase.
Iip   0 xdut.sumn DC 0 AC 0
Iin   xdut.sump 0 DC 0 AC 0
Iop   0 OUTP DC 0 AC 0
Ion   OUTN 0 DC 0 AC 0
Ioc   0 OUTN DC 0 AC 0
Icm   0 xdut.cmc DC 0 AC 0

* ----------------------------------------------------------------------------
* measurement
* ----------------------------------------------------------------------------
.options method=gear maxord=2
.save all

.control
* design values of the DC loop gain: the OTA gain must reach the
* oversampling ratio (36 dB) at a feedback factor near 0.6
let dm_min_db = 34
let cm_min_db = 20

tran 0.05n 1062.5n 0 0.05n
set tranplot = $curplot
meas tran vddv find v(VDD) at=1n
* Results that outlive one plot are kept as variables.
set pm_all = 1000
set cm_all = 1000
set head_all = 1000
set sat_all = 1

* ----------------------------------------------------------------------------
* both phases, each frozen at its end
* ----------------------------------------------------------------------------
*                   P1          P2
set phase_names = ( p1          p2 )
set hold_times  = ( "1029.5n"   "1061.2n" )
set p1_high     = ( 1           0 )

foreach phase 1 2
  set label = $phase_names[$phase]
  set at = $hold_times[$phase]

  * transient state onto the holds
  setplot $tranplot
  let k = 0
  foreach node xdut.sump xdut.sumn xdut.cmc xdut.topp xdut.topn xdut.xcmfb.rapt xdut.xcmfb.rapb xdut.xcmfb.rant xdut.xcmfb.ranb xdut.xcmfb.rbpt xdut.xcmfb.rbpb xdut.xcmfb.rbnt xdut.xcmfb.rbnb xcs2.stp xcs2.stn xadd.asp xadd.asn
    meas tran hold find v($node) at=$at
    alter vh$&k dc = $&hold
    let k = k + 1
  end
  let qd0 = v(xdut.sump) - v(OUTP)
  meas tran qv0 find qd0 at=$at
  alter vq0 dc = $&qv0
  alter rq0 = 1e-3
  alter lq0 = 1e15
  let qd1 = v(xdut.sumn) - v(OUTN)
  meas tran qv1 find qd1 at=$at
  alter vq1 dc = $&qv1
  alter rq1 = 1e-3
  alter lq1 = 1e15
  let qd2 = v(xdut.cmc) - v(OUTP)
  meas tran qv2 find qd2 at=$at
  alter vq2 dc = $&qv2
  alter rq2 = 1e-3
  alter lq2 = 1e15
  let qd3 = v(xdut.cmc) - v(OUTN)
  meas tran qv3 find qd3 at=$at
  alter vq3 dc = $&qv3
  alter rq3 = 1e-3
  alter lq3 = 1e15

  * static clocks of the phase
  let high = $p1_high[$phase] * vddv
  let low = vddv - high
  alter vp1 dc = $&high
  alter vp1b dc = $&low
  alter vp1e dc = $&high
  alter vp1eb dc = $&low
  alter vp2 dc = $&low
  alter vp2b dc = $&high
  alter vp2e dc = $&low
  alter vp2eb dc = $&high
  alter vrst dc = $&vddv

  * operating point
  op
  let outcm = (v(OUTP) + v(OUTN)) / 2
  let incm = (v(xdut.sump) + v(xdut.sumn)) / 2
  let incm_target = v(VCMI) + 0.9 - v(vinp0)
  let cm_err = abs(outcm - v(VCM))
  let in_err = abs(incm - incm_target)
  let head = abs(@m.xdut.xota.xm0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xota.xm0.msky130_fd_pr__pfet_01v8[vdsat])
  * Each device is read through let, because an if condition keeps the
  * braces of {$device} and finds no device.
  let sat = 1
  foreach device xm0.msky130_fd_pr__pfet_01v8 xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__pfet_01v8 xm8.msky130_fd_pr__pfet_01v8 xm9.msky130_fd_pr__pfet_01v8 xm10.msky130_fd_pr__pfet_01v8
    let drain = abs(@m.xdut.xota.{$device}[vds])
    let knee = abs(@m.xdut.xota.{$device}[vdsat])
    if drain lt knee
      let sat = 0
    end
  end
  set opbad = 0
  if cm_err gt 0.05 or in_err gt 0.05
    set opbad = 1
  end
  if head lt $head_all
    set head_all = $&head
  end
  if sat lt $sat_all
    set sat_all = $&sat
  end
  echo "outcm_{$label}_v = $&outcm"
  echo "incm_{$label}_v = $&incm"
  echo "tail_headroom_{$label}_v = $&head"
  echo "saturated_{$label} = $&sat"

  * injection dmc
  alter iip ac = 1
  alter iin ac = 1
  alter iop ac = 0
  alter ion ac = 0
  alter ioc ac = 0
  alter icm ac = 0
  ac dec 40 100 1e10
  set dmc = $curplot
  let vc = v(xdut.sumn) - v(xdut.sump)
  let vo = v(OUTP) - v(OUTN)

  * injection dmo
  alter iip ac = 0
  alter iin ac = 0
  alter iop ac = 1
  alter ion ac = 1
  alter ioc ac = 0
  alter icm ac = 0
  ac dec 40 100 1e10
  set dmo = $curplot
  let vc = v(xdut.sumn) - v(xdut.sump)
  let vo = v(OUTP) - v(OUTN)

  * injection cmc
  alter iip ac = 0
  alter iin ac = 0
  alter iop ac = 0
  alter ion ac = 0
  alter ioc ac = 0
  alter icm ac = 1
  ac dec 40 100 1e10
  set cmc = $curplot
  let vc = v(xdut.cmc)
  let vo = v(OUTP) + v(OUTN)

  * injection cmo
  alter iip ac = 0
  alter iin ac = 0
  alter iop ac = 1
  alter ion ac = 0
  alter ioc ac = 1
  alter icm ac = 0
  ac dec 40 100 1e10
  set cmo = $curplot
  let vc = v(xdut.cmc)
  let vo = v(OUTP) + v(OUTN)

  * differential return ratio from the port impedances
  let zcc = {$dmc}.vc
  let zoc = {$dmc}.vo
  let zco = {$dmo}.vc
  let zoo = {$dmo}.vo
  let dd = (zco - zoc) / (zcc * zoo - zco * zoc)
  let tr = dd * zco / (1 - dd * zco)
  let tmag = mag(tr)
  let tph = 180 / pi * cph(tr)
  let gdc = db(tmag[0])
  let pm = 0
  let fx = 0
  let npt = length(tmag)
  let i = 0
  while i < npt - 1
    let j = i + 1
    if tmag[i] ge 1 and tmag[j] lt 1
      let x = (tmag[i] - 1) / (tmag[i] - tmag[j])
      let pm = 180 + tph[i] + x * (tph[j] - tph[i])
      let fx = real(frequency[i]) + x * (real(frequency[j]) - real(frequency[i]))
      let i = npt
    end
    let i = i + 1
  end
  let dm_gain = gdc
  let dm_pm = pm
  let dm_fx = fx / 1e6

  * common-mode return ratio from the port impedances
  let zcc = {$cmc}.vc
  let zoc = {$cmc}.vo
  let zco = {$cmo}.vc
  let zoo = {$cmo}.vo
  let dd = (zco - zoc) / (zcc * zoo - zco * zoc)
  let tr = dd * zco / (1 - dd * zco)
  let tmag = mag(tr)
  let tph = 180 / pi * cph(tr)
  let gdc = db(tmag[0])
  let pm = 0
  let fx = 0
  let npt = length(tmag)
  let i = 0
  while i < npt - 1
    let j = i + 1
    if tmag[i] ge 1 and tmag[j] lt 1
      let x = (tmag[i] - 1) / (tmag[i] - tmag[j])
      let pm = 180 + tph[i] + x * (tph[j] - tph[i])
      let fx = real(frequency[i]) + x * (real(frequency[j]) - real(frequency[i]))
      let i = npt
    end
    let i = i + 1
  end
  let cm_gain = gdc
  let cm_pm = pm
  let cm_fx = fx / 1e6

  * guard: a wrong operating point or a low DC loop gain reads as no margin
  if $opbad eq 1 or dm_gain lt dm_min_db
    let dm_pm = 0
  end
  if $opbad eq 1 or cm_gain lt cm_min_db
    let cm_pm = 0
  end
  echo "dm_loop_gain_{$label}_db = $&dm_gain"
  echo "cm_loop_gain_{$label}_db = $&cm_gain"
  echo "dm_crossover_{$label}_mhz = $&dm_fx"
  echo "cm_crossover_{$label}_mhz = $&cm_fx"
  echo "pm_{$label}_deg = $&dm_pm"
  echo "cm_pm_{$label}_deg = $&cm_pm"
  if dm_pm lt $pm_all
    set pm_all = $&dm_pm
  end
  if cm_pm lt $cm_all
    set cm_all = $&cm_pm
  end
end

echo "pm_deg = $pm_all"
echo "cm_pm_deg = $cm_all"
echo "tail_headroom_v = $head_all"
echo "saturated = $sat_all"
.endc
.end
