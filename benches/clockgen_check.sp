clockgen_check: clock phase edges and non-overlap
* ============================================================================
* clockgen_check.sp    clock phase edges and non-overlap
* ============================================================================

.include ../circuits/clockgen.sp

.param vdd    = 1.8
.param period = 62.5e-9

* edges are read in the fourth period, from the CLK rising mid-point
.param t_ref  = {3*period + 0.5e-9}
.param t_stop = {5*period}
.csparam t_ref  = {t_ref}
.csparam period = {period}
.csparam half   = {vdd/2}
.csparam low    = {0.1*vdd}
.csparam high   = {0.9*vdd}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------
VDD vdd 0 {vdd}
VCLK clk_source 0 PULSE(0 {vdd} 0 1n 1n 30.25n {period})
RCLK clk_source clk 50

XCG vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe lclk clockgen

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
CP1    p1     0 0.6p
CP1B   p1b    0 0.6p
CP2    p2     0 0.6p
CP2B   p2b    0 0.6p
CP1E   p1e    0 0.3p
CP1EB  p1eb   0 0.3p
CP2E   p2e    0 0.3p
CP2EB  p2eb   0 0.3p
CSTR   strobe 0 0.15p
CLCLK  lclk   0 20f

.tran 10p {t_stop} 0 10p

.control
save clk p1 p1b p1e p1eb p2 p2b p2e p2eb strobe lclk i(vdd)
run

* phase 1
meas tran t_p1r  when v(p1)=$&half rise=1 from=$&t_ref
meas tran t_p1f  when v(p1)=$&half fall=1 from=t_p1r
meas tran t_p1er when v(p1e)=$&half rise=1 from=$&t_ref
meas tran t_p1ef when v(p1e)=$&half fall=1 from=t_p1er
meas tran t_p1bf when v(p1b)=$&half fall=1 from=$&t_ref
meas tran t_p1br when v(p1b)=$&half rise=1 from=t_p1bf
meas tran t_p1ebf when v(p1eb)=$&half fall=1 from=$&t_ref
meas tran t_p1ebr when v(p1eb)=$&half rise=1 from=t_p1ebf

* phase 2
meas tran t_p2r  when v(p2)=$&half rise=1 from=t_p1f
meas tran t_p2f  when v(p2)=$&half fall=1 from=t_p2r
meas tran t_p2er when v(p2e)=$&half rise=1 from=t_p1f
meas tran t_p2ef when v(p2e)=$&half fall=1 from=t_p2er
meas tran t_p2bf when v(p2b)=$&half fall=1 from=t_p1f
meas tran t_p2br when v(p2b)=$&half rise=1 from=t_p2bf
meas tran t_p2ebf when v(p2eb)=$&half fall=1 from=t_p1f
meas tran t_p2ebr when v(p2eb)=$&half rise=1 from=t_p2ebf

* next phase 1
meas tran t_p1r2  when v(p1)=$&half rise=1 from=t_p2f
meas tran t_p1er2 when v(p1e)=$&half rise=1 from=t_p2ef

* strobe and logic clock
meas tran t_str when v(strobe)=$&half rise=1 from=$&t_ref
meas tran t_stf when v(strobe)=$&half fall=1 from=t_str
meas tran t_str2 when v(strobe)=$&half rise=1 from=t_stf
meas tran t_lkr when v(lclk)=$&half rise=1 from=t_p2r
meas tran t_lkf when v(lclk)=$&half fall=1 from=t_lkr

* early phases at 10 % of the supply, where their switches are off
meas tran t_p1e_off when v(p1e)=$&low fall=1 from=t_p1er
meas tran t_p2e_on  when v(p2e)=$&low rise=1 from=t_p1e_off
meas tran t_p2e_off when v(p2e)=$&low fall=1 from=t_p2e_on
meas tran t_p1e_on  when v(p1e)=$&low rise=1 from=t_p2e_off

* STROBE must stay low between its pulses, through the P2 to P1 handover too
let t_idle_from = t_stf + 0.5e-9
let t_idle_to = t_str2 - 0.5e-9
meas tran strobe_idle_max max v(strobe) from=$&t_idle_from to=$&t_idle_to

let t_end = t_ref + period
meas tran supply_current avg i(vdd) from=$&t_ref to=$&t_end

let p1_rise_ns     = 1e9*(t_p1r - t_ref)
let p1_fall_ns     = 1e9*(t_p1f - t_ref)
let p1e_fall_ns    = 1e9*(t_p1ef - t_ref)
let p2_rise_ns     = 1e9*(t_p2r - t_ref)
let p2_fall_ns     = 1e9*(t_p2f - t_ref)
let p2e_fall_ns    = 1e9*(t_p2ef - t_ref)
let strobe_rise_ns = 1e9*(t_str - t_ref)
let strobe_fall_ns = 1e9*(t_stf - t_ref)
let lclk_rise_ns   = 1e9*(t_lkr - t_ref)
let lclk_high_ns   = 1e9*(t_lkf - t_lkr)
let strobe_high_ns = 1e9*(t_stf - t_str)
let strobe_into_p2_ns = 1e9*(t_stf - t_p2r)
let strobe_lead_ns = 1e9*(t_p1f - t_str)
let nonoverlap_12_ns = 1e9*(t_p2r - t_p1f)
let nonoverlap_21_ns = 1e9*(t_p1r2 - t_p2f)
let early_advance_1_ns  = 1e9*(t_p1f - t_p1ef)
let early_advance_2_ns  = 1e9*(t_p2f - t_p2ef)
let early_gap_12_ns  = 1e9*(t_p2e_on - t_p1e_off)
let early_gap_21_ns  = 1e9*(t_p1e_on - t_p2e_off)

* complement skew at mid-supply, worst of every edge
let skew = abs(t_p1r - t_p1bf)
let skew = max(skew, abs(t_p1f - t_p1br))
let skew = max(skew, abs(t_p1er - t_p1ebf))
let skew = max(skew, abs(t_p1ef - t_p1ebr))
let skew = max(skew, abs(t_p2r - t_p2bf))
let skew = max(skew, abs(t_p2f - t_p2br))
let skew = max(skew, abs(t_p2er - t_p2ebf))
let skew = max(skew, abs(t_p2ef - t_p2ebr))
let complement_skew_ps = 1e12*skew
let clockgen_power_uw  = -1e6*supply*supply_current

echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "p1e_fall_ns = $&p1e_fall_ns"
echo "p2_rise_ns = $&p2_rise_ns"
echo "p2_fall_ns = $&p2_fall_ns"
echo "p2e_fall_ns = $&p2e_fall_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "strobe_into_p2_ns = $&strobe_into_p2_ns"
echo "strobe_lead_ns = $&strobe_lead_ns"
let strobe_idle_max_mv = 1e3*strobe_idle_max
echo "strobe_idle_max_mv = $&strobe_idle_max_mv"
echo "lclk_rise_ns = $&lclk_rise_ns"
echo "lclk_high_ns = $&lclk_high_ns"
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"
echo "early_advance_1_ns = $&early_advance_1_ns"
echo "early_advance_2_ns = $&early_advance_2_ns"
echo "early_gap_12_ns = $&early_gap_12_ns"
echo "early_gap_21_ns = $&early_gap_21_ns"
echo "complement_skew_ps = $&complement_skew_ps"
echo "clockgen_power_uw = $&clockgen_power_uw"
.endc

.end
