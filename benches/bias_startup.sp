bias_startup: bias currents after a supply ramp against a held copy
* ============================================================================
* bias_startup.sp    bias start-up on a supply ramp
* ============================================================================

.include ../circuits/bias.sp

.param vdd     = 1.8
.param ramp_us = 1

* ramp from 1 us, check 5 us after 1.7 V, stop 55 us after full supply
.param ramp    = {ramp_us}
.param t_begin = 1e-6
.param t_full  = {t_begin + ramp*1e-6}
.param t_check = {t_begin + ramp*1e-6*min(1.7/vdd, 1) + 5e-6}
.param t_stop  = {t_full + 55e-6}
.param t_final = {t_stop - 1e-6}
.csparam t_check = {t_check}
.csparam t_stop  = {t_stop}
.csparam t_final = {t_final}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VRAMP vdd_ramp 0 PWL(0 0 {t_begin} 0 {t_full} {vdd})
VHELD vdd_held 0 {vdd}

* ----------------------------------------------------------------------------
* Bias under test and held copy
* ----------------------------------------------------------------------------
* The held copy has a steady supply and starts from an operating point with
* its core forced on, so its currents are the final values even when the
* start-up device is missing.
XRAMP vdd_ramp 0 vbp_r vbpc_r vbn_r vbnc_r bias
VIHELD vdd_held vdd_core 0
XHELD vdd_core 0 vbp_h vbpc_h vbn_h vbnc_h bias
.ic v(xheld.ncore)=0.8 v(xheld.pcore)={vdd-1.1}

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* user gate load estimate
CGN_R vbn_r  0        1p
CGP_R vbp_r  vdd_ramp 1p
CGNC_R vbnc_r 0       0.5p
CGPC_R vbpc_r 0       0.5p
CGN_H vbn_h  0        1p
CGP_H vbp_h  vdd_held 1p
CGNC_H vbnc_h 0       0.5p
CGPC_H vbpc_h 0       0.5p

* reference loads
VSN_R vdd_ramp sn_r 0
XLN_R sn_r vbn_r 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
VSP_R sp_r 0 0
XLP_R sp_r vbp_r vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1
VSN_H vdd_held sn_h 0
XLN_H sn_h vbn_h 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
VSP_H sp_h 0 0
XLP_H sp_h vbp_h vdd_held vdd_held sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1

* cascoded loads
VCN_R vdd_ramp cn_r 0
XKN_R cn_r vbnc_r kn_r 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XTN_R kn_r vbn_r 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
VCP_R cp_r 0 0
XKP_R cp_r vbpc_r kp_r vdd_ramp sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1
XTP_R kp_r vbp_r vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1
VCN_H vdd_held cn_h 0
XKN_H cn_h vbnc_h kn_h 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
XTN_H kn_h vbn_h 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1
VCP_H cp_h 0 0
XKP_H cp_h vbpc_h kp_h vdd_held sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1
XTP_H kp_h vbp_h vdd_held vdd_held sky130_fd_pr__pfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=1

.tran 10n {t_stop} 0 50n

.control
* Every current of the bias, branches first, each read at the device that
* carries it, then the loads. Every load carries a current that VBN or VBP
* sets, so a branch such as the VBPC sink can drift while the loads hold.
set branch_names   = ( core_diode                   core_source                  vbn                          vbp                          vbnc                         vbpc_reference               vbpc )
set branch_devices = ( xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmp5.msky130_fd_pr__pfet_01v8 xmn6.msky130_fd_pr__nfet_01v8 xmp7.msky130_fd_pr__pfet_01v8 xmn9.msky130_fd_pr__nfet_01v8 xmn8.msky130_fd_pr__nfet_01v8 )
set load_names     = ( vbn_ref vbp_ref vbnc_ref vbpc_ref )
set load_sources   = ( vsn     vsp     vcn      vcp )

save kn_h kp_h vdd_held i(viheld)
foreach device $branch_devices
  save @m.xramp.{$device}[id] @m.xheld.{$device}[id]
end
foreach source $load_sources
  save i({$source}_r) i({$source}_h)
end
run

* ramped and held copy of each current under its own name
let k = 1
foreach device $branch_devices
  set name = $branch_names[$&k]
  let {$name}_ramp = @m.xramp.{$device}[id]
  let {$name}_held = @m.xheld.{$device}[id]
  let k = k + 1
end
let k = 1
foreach source $load_sources
  set name = $load_names[$&k]
  let {$name}_ramp = i({$source}_r)
  let {$name}_held = i({$source}_h)
  let k = k + 1
end

* each current from the check point to the end against the held copy
* A current below half its design value counts as not started.
let floor = 5e-6
let error = 0
let branch_error = 0
let k = 1
foreach name $branch_names $load_names
  meas tran held  find {$name}_held at=$&t_final
  meas tran check find {$name}_ramp at=$&t_check
  meas tran high  max {$name}_ramp from=$&t_check to=$&t_stop
  meas tran low   min {$name}_ramp from=$&t_check to=$&t_stop
  let current_error = 100*max(abs(high - held), abs(low - held))/abs(held)
  if abs(held) < floor
    let current_error = 100
  end
  if abs(check) < floor
    let current_error = 100
  end
  if current_error > 100
    let current_error = 100
  end
  let held_ua = 1e6*abs(held)
  let check_ua = 1e6*abs(check)
  echo "{$name}_held_ua = $&held_ua"
  echo "{$name}_ramp_ua = $&check_ua"
  echo "{$name}_error_pct = $&current_error"
  let error = max(error, current_error)
  if k le $#branch_names
    let branch_error = max(branch_error, current_error)
  end
  let k = k + 1
end

* cascode headroom of the held copy
meas tran sink_drain   find v(kn_h) at=$&t_final
meas tran source_drain find v(kp_h) at=$&t_final
meas tran held_supply  find i(viheld) at=$&t_final
let sink_drain_v  = sink_drain
let source_drop_v = vdd_held[0] - source_drain
let bias_power_uw = 1e6*vdd_held[0]*held_supply
echo "sink_drain_v = $&sink_drain_v"
echo "source_drop_v = $&source_drop_v"
echo "bias_power_uw = $&bias_power_uw"
echo "branch_error_pct = $&branch_error"
echo "current_error_pct = $&error"
.endc

.end
