noise_ota1: OTA1 noise and the closed P2 loop of the first integrator
* ============================================================================
* noise_ota1.sp    OTA1 noise in its P2 loop
* ============================================================================
* benches/noise.py runs this deck under signoff with the corner's models and
* turns its spectra into the in-band noise estimate.

.include ../circuits/bias.sp
.include ../circuits/integrator1.sp

.param vin_cm = 0.9

* ----------------------------------------------------------------------------
* Supply, bias and common modes
* ----------------------------------------------------------------------------

vvdd    VDD    0  {vdd}
xbias   VDD 0 VBP VBPC VBN VBNC bias

vcm     vcm0   0  0.9
rcm     vcm0   VCM  5k
xccm    VCM    0  sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1
vcmi    vcmi0  0  0.5
rcmi    vcmi0  VCMI 5k
xccmi   VCMI   0  sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1

* the references' mid-point, where the DAC bottom plates sit for small signals
vref    VREF   0  {(vrefp + vrefn) / 2}

* ----------------------------------------------------------------------------
* OTA1 held in P2
* ----------------------------------------------------------------------------
* As in integrator1: Cs1 from the reference through the top-plate gate to the
* summing node, Ci1 from the summing node to the output, the CMFB with its P2
* capacitors on the output. vnoise sits at the OTA's non-inverting input, so
* the input-referred spectrum is the OTA's own.

vnoise  sumn   otainp  dc 0 ac 1
xota    VDD 0 otainp sump OUTP OUTN CMC VBP VBPC VBNC ota1
xcmfb   VDD 0 OUTP OUTN CMC VCM VBN p2low p2high p2high p2low cmfb
vp2h    p2high 0  {vdd}
vp2l    p2low  0  0

xsp     VDD 0 VREF topp sump p2high p2low sampling_side
xsn     VDD 0 VREF topn sumn p2high p2low sampling_side
xip     sump OUTP integrating_side
xin     sumn OUTN integrating_side

* seven units and their top-plate gate
.subckt sampling_side VDD VSS VREF TOP SUM ON OFF
XC0  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC3  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC4  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC5  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC6  TOP VREF sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XMn  TOP ON  SUM VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1
XMp  TOP OFF SUM VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 mult=1
* wire estimate
Cw   SUM VSS 10f
.ends sampling_side

* fourteen units
.subckt integrating_side SUM OUT
XC0  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC1  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC2  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC3  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC4  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC5  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC6  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC7  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC8  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC9  SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC10 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC11 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC12 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
XC13 SUM OUT sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
* plate and wire estimate
Cb   OUT 0 70f
.ends integrating_side

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The summing nodes and the CMFB node have no DC path in P2. Each is held
* through an inductor that is a short at DC and open from 10 Hz up: the
* summing nodes at VCMI + 0.9 V - vin_cm, and CMC by a noiseless servo that
* puts the output common mode at VCM, as the switched-capacitor CMFB does
* over many periods.

lsp     sump   vsum  1e12
lsn     sumn   vsum  1e12
vsum    vsum   0     {0.5 + 0.9 - vin_cm}
bcm     cmdrive 0    v = v(VBN) + 30 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))
lcm     CMC    cmdrive 1e12

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------
* KLU breaks .noise, so this deck uses the sparse solver.

.options sparse

.control
op
let outcm_v = (v(OUTP) + v(OUTN)) / 2
let incm_v = (v(sump) + v(sumn)) / 2
print outcm_v incm_v
noise v(OUTP,OUTN) vnoise dec 20 1 10G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata density.txt inoise_spectrum
ac dec 20 1 10G
let gain = mag(v(OUTP,OUTN))
wrdata gain.txt gain
quit
.endc

.end
