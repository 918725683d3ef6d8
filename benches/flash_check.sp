flash_check: adder gain and weights, flash thresholds referred to V
* ============================================================================
* flash_check.sp    adder gain, weights and flash thresholds
* ============================================================================

.include ../circuits/adder.sp
.include ../circuits/flash.sp

.param vdd=1.8 vrefp=1.4 vrefn=0.4
.param tper=62.5n
.param vin_cm=0.9 vout_cm=0.9
.param cal_vin=0.4 cal_v1=0.1 cal_v2=0.2
.param ramp_start=-1.3 ramp_step=8m ramp_first=8 ramp_count=326
.param tstop={(ramp_first + ramp_count) * tper}
.csparam tper={tper} tstop={tstop} cal_vin={cal_vin} cal_v1={cal_v1} cal_v2={cal_v2}
.csparam ramp_start={ramp_start} ramp_step={ramp_step} ramp_first={ramp_first}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

VDD  VDD  0 {vdd}
VSS  VSS  0 0
VRP  REFP_SRC 0 {vrefp}
VRN  REFN_SRC 0 {vrefn}
RRP  REFP_SRC VREFP 10
RRN  REFN_SRC VREFN 10

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

VP1  P1_SRC  0 PULSE(0 {vdd} 1n    0.2n 0.2n 30.8n {tper})
VP1B P1B_SRC 0 PULSE({vdd} 0 1n    0.2n 0.2n 30.8n {tper})
VP2  P2_SRC  0 PULSE(0 {vdd} 33n   0.2n 0.2n 29.1n {tper})
VP2B P2B_SRC 0 PULSE({vdd} 0 33n   0.2n 0.2n 29.1n {tper})
VSTB STB_SRC 0 PULSE(0 {vdd} 30n   0.2n 0.2n 3.8n  {tper})
VRST RST_SRC 0 PWL(0 0 {2*tper + 10n} 0 {2*tper + 10.2n} {vdd})
RP1  P1_SRC  P1     50
RP1B P1B_SRC P1B    50
RP2  P2_SRC  P2     50
RP2B P2B_SRC P2B    50
RSTB STB_SRC STROBE 50
RRST RST_SRC RST_N  50

* The strobe rises 2 ns before P1 falls, as the clock generator's does at
* tt, so the latches decide while the adder's bottom plates hold the sum. It
* falls 1 ns into P2, so the adder reset takes away the charge that the latch
* precharge kicks onto the sum nodes.

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* Each value is set 45 ns into the period before the one that samples it, in
* P2, with a 1 ns edge. Periods 2 to 7 step Vin, Vo1 and Vo2 in turn for the
* gain and the weights, and from period ramp_first on Vin climbs by ramp_step
* a period.

.param t0={tper + 45n}
VCIN CAL_VIN 0 PWL(0 0
+ {t0}          0          {t0 + 1n}          {cal_vin}
+ {t0 + tper}   {cal_vin}  {t0 + tper + 1n}   {-cal_vin}
+ {t0 + 2*tper} {-cal_vin} {t0 + 2*tper + 1n} 0
+ {t0 + 6*tper} 0          {t0 + 6*tper + 1n} {ramp_start})
VCV1 CAL_V1 0 PWL(0 0
+ {t0 + 2*tper} 0          {t0 + 2*tper + 1n} {cal_v1}
+ {t0 + 3*tper} {cal_v1}   {t0 + 3*tper + 1n} {-cal_v1}
+ {t0 + 4*tper} {-cal_v1}  {t0 + 4*tper + 1n} 0)
VCV2 CAL_V2 0 PWL(0 0
+ {t0 + 4*tper} 0          {t0 + 4*tper + 1n} {cal_v2}
+ {t0 + 5*tper} {cal_v2}   {t0 + 5*tper + 1n} {-cal_v2}
+ {t0 + 6*tper} {-cal_v2}  {t0 + 6*tper + 1n} 0)

* staircase, continuous with a 1 ns rise per step
.param tramp={(ramp_first - 1) * tper + 45n}
BSTR STAIR 0 V={ramp_step * max(0, floor((time - tramp) / tper)
+ + min(1, ((time - tramp) / tper - floor((time - tramp) / tper)) * tper / 1n))}

BIP VINP_SRC 0 V={vin_cm + (v(CAL_VIN) + v(STAIR)) / 2}
BIN VINN_SRC 0 V={vin_cm - (v(CAL_VIN) + v(STAIR)) / 2}
B1P V1P_SRC  0 V={vout_cm + v(CAL_V1) / 2}
B1N V1N_SRC  0 V={vout_cm - v(CAL_V1) / 2}
B2P V2P_SRC  0 V={vout_cm + v(CAL_V2) / 2}
B2N V2N_SRC  0 V={vout_cm - v(CAL_V2) / 2}
RIP VINP_SRC VINP 100
RIN VINN_SRC VINN 100
R1P V1P_SRC  V1P  100
R1N V1N_SRC  V1N  100
R2P V2P_SRC  V2P  100
R2N V2N_SRC  V2N  100

* ----------------------------------------------------------------------------
* Adder and flash
* ----------------------------------------------------------------------------

XADD VDD VSS VINP VINN V1P V1N V2P V2N VCM SUMP SUMN P1 P1B P2 P2B adder
XFL  VDD VSS SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI D0 D1 D2 D3 D4 D5 D6 flash

* logic input, wire estimate
CD0 D0 0 5f
CD1 D1 0 5f
CD2 D2 0 5f
CD3 D3 0 5f
CD4 D4 0 5f
CD5 D5 0 5f
CD6 D6 0 5f

* ----------------------------------------------------------------------------
* Measures
* ----------------------------------------------------------------------------
* The sum is read 0.1 ns before the strobe crosses mid-rail. Every latch must
* rise once on the staircase and stay high, so a latch that falls back or
* never rises leaves its threshold unprinted.

.control
save v(sump) v(sumn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vcm) v(vcmi) v(xfl.t1p) v(xfl.t1n) i(vrp)
tran 1n $&tstop
let sum = v(sump) - v(sumn)
let tap = v(xfl.t1p) - v(xfl.t1n)

* gain and weights
let tread = 2 * tper + 30n
meas tran sum_vin_hi find sum at=$&tread
let tread = tread + tper
meas tran sum_vin_lo find sum at=$&tread
let tread = tread + tper
meas tran sum_v1_hi  find sum at=$&tread
let tread = tread + tper
meas tran sum_v1_lo  find sum at=$&tread
let tread = tread + tper
meas tran sum_v2_hi  find sum at=$&tread
let tread = tread + tper
meas tran sum_v2_lo  find sum at=$&tread
let g = (sum_vin_hi - sum_vin_lo) / (2 * cal_vin)
let w1 = (sum_v1_hi - sum_v1_lo) / (2 * cal_v1) / g
let w2 = (sum_v2_hi - sum_v2_lo) / (2 * cal_v2) / g
echo "g_measured = $&g"
echo "weight_v1 = $&w1"
echo "weight_v2 = $&w2"

* ladder
let tfrom = 5 * tper
let tto = 6 * tper
meas tran vcm_level  avg v(vcm)      from=$&tfrom to=$&tto
meas tran vcmi_level avg v(vcmi)     from=$&tfrom to=$&tto
meas tran tap_step   avg tap         from=$&tfrom to=$&tto
meas tran tap_max    max v(xfl.t1p)  from=$&tfrom to=$&tto
meas tran tap_min    min v(xfl.t1p)  from=$&tfrom to=$&tto
meas tran step_max   max tap         from=$&tfrom to=$&tto
meas tran step_min   min tap         from=$&tfrom to=$&tto
meas tran ladder_i   avg i(vrp)      from=$&tfrom to=$&tto
let ladder_ua = -1e6 * ladder_i
let tap_ripple_mv = 1e3 * (tap_max - tap_min)
let tap_step_mv = 1e3 * tap_step
let tap_step_ripple_mv = 1e3 * (step_max - step_min)
echo "vcm_v = $&vcm_level"
echo "vcmi_v = $&vcmi_level"
echo "tap_step_mv = $&tap_step_mv"
echo "tap_ripple_mv = $&tap_ripple_mv"
echo "tap_step_ripple_mv = $&tap_step_ripple_mv"
echo "ladder_ua = $&ladder_ua"

* thresholds
* Period k decides on ramp_start + (k - ramp_first + 1) ramp_step, because its
* step rises 45 ns into the period before, so a latch that first rises in
* period k has its threshold half a step below that.
let tfirst = ramp_first * tper + 20n
let tcheck = ramp_first * tper + 40n
let tend = tstop
meas tran up0 when v(d0)=0.9 rise=1 from=$&tfirst
meas tran start0 find v(d0) at=$&tcheck
let tafter = up0 + 2n
meas tran after0 min v(d0) from=$&tafter to=$&tend
if start0 < 0.9 and after0 > 0.9
  let threshold0 = ramp_start + ramp_step * (floor(up0 / tper) - ramp_first + 0.5)
  echo "threshold_0 = $&threshold0"
end

meas tran up1 when v(d1)=0.9 rise=1 from=$&tfirst
meas tran start1 find v(d1) at=$&tcheck
let tafter = up1 + 2n
meas tran after1 min v(d1) from=$&tafter to=$&tend
if start1 < 0.9 and after1 > 0.9
  let threshold1 = ramp_start + ramp_step * (floor(up1 / tper) - ramp_first + 0.5)
  echo "threshold_1 = $&threshold1"
end

meas tran up2 when v(d2)=0.9 rise=1 from=$&tfirst
meas tran start2 find v(d2) at=$&tcheck
let tafter = up2 + 2n
meas tran after2 min v(d2) from=$&tafter to=$&tend
if start2 < 0.9 and after2 > 0.9
  let threshold2 = ramp_start + ramp_step * (floor(up2 / tper) - ramp_first + 0.5)
  echo "threshold_2 = $&threshold2"
end

meas tran up3 when v(d3)=0.9 rise=1 from=$&tfirst
meas tran start3 find v(d3) at=$&tcheck
let tafter = up3 + 2n
meas tran after3 min v(d3) from=$&tafter to=$&tend
if start3 < 0.9 and after3 > 0.9
  let threshold3 = ramp_start + ramp_step * (floor(up3 / tper) - ramp_first + 0.5)
  echo "threshold_3 = $&threshold3"
end

meas tran up4 when v(d4)=0.9 rise=1 from=$&tfirst
meas tran start4 find v(d4) at=$&tcheck
let tafter = up4 + 2n
meas tran after4 min v(d4) from=$&tafter to=$&tend
if start4 < 0.9 and after4 > 0.9
  let threshold4 = ramp_start + ramp_step * (floor(up4 / tper) - ramp_first + 0.5)
  echo "threshold_4 = $&threshold4"
end

meas tran up5 when v(d5)=0.9 rise=1 from=$&tfirst
meas tran start5 find v(d5) at=$&tcheck
let tafter = up5 + 2n
meas tran after5 min v(d5) from=$&tafter to=$&tend
if start5 < 0.9 and after5 > 0.9
  let threshold5 = ramp_start + ramp_step * (floor(up5 / tper) - ramp_first + 0.5)
  echo "threshold_5 = $&threshold5"
end

meas tran up6 when v(d6)=0.9 rise=1 from=$&tfirst
meas tran start6 find v(d6) at=$&tcheck
let tafter = up6 + 2n
meas tran after6 min v(d6) from=$&tafter to=$&tend
if start6 < 0.9 and after6 > 0.9
  let threshold6 = ramp_start + ramp_step * (floor(up6 / tper) - ramp_first + 0.5)
  echo "threshold_6 = $&threshold6"
end

.endc

.end
