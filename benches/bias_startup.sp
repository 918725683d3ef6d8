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
* Branches of the bias, core first, each read at the device that carries it.
* Every load above carries a current that VBN or VBP sets, so a branch such
* as the VBPC sink can drift while the loads hold.
set branch_names   = ( core_diode                   core_source                  vbn                          vbp                          vbnc                         vbpc_reference               vbpc )
set branch_devices = ( xmn1.msky130_fd_pr__nfet_01v8 xmn2.msky130_fd_pr__nfet_01v8 xmp5.msky130_fd_pr__pfet_01v8 xmn6.msky130_fd_pr__nfet_01v8 xmp7.msky130_fd_pr__pfet_01v8 xmn9.msky130_fd_pr__nfet_01v8 xmn8.msky130_fd_pr__nfet_01v8 )

save i(vsn_r) i(vsp_r) i(vcn_r) i(vcp_r) i(vsn_h) i(vsp_h) i(vcn_h) i(vcp_h) kn_h kp_h vdd_held i(viheld)
foreach device $branch_devices
  save @m.xramp.{$device}[id] @m.xheld.{$device}[id]
end
run

* final values from the held copy
meas tran n_final  find i(vsn_h) at=$&t_final
meas tran p_final  find i(vsp_h) at=$&t_final
meas tran nc_final find i(vcn_h) at=$&t_final
meas tran pc_final find i(vcp_h) at=$&t_final

* ramped copy from the check point to the end
meas tran n_check  find i(vsn_r) at=$&t_check
meas tran p_check  find i(vsp_r) at=$&t_check
meas tran n_max  max i(vsn_r) from=$&t_check to=$&t_stop
meas tran n_min  min i(vsn_r) from=$&t_check to=$&t_stop
meas tran p_max  max i(vsp_r) from=$&t_check to=$&t_stop
meas tran p_min  min i(vsp_r) from=$&t_check to=$&t_stop
meas tran nc_max max i(vcn_r) from=$&t_check to=$&t_stop
meas tran nc_min min i(vcn_r) from=$&t_check to=$&t_stop
meas tran pc_max max i(vcp_r) from=$&t_check to=$&t_stop
meas tran pc_min min i(vcp_r) from=$&t_check to=$&t_stop

* cascode headroom of the held copy
meas tran sink_drain   find v(kn_h) at=$&t_final
meas tran source_drain find v(kp_h) at=$&t_final
meas tran held_supply  find i(viheld) at=$&t_final

let error_n  = 100*max(abs(n_max - n_final), abs(n_min - n_final))/n_final
let error_p  = 100*max(abs(p_max - p_final), abs(p_min - p_final))/p_final
let error_nc = 100*max(abs(nc_max - nc_final), abs(nc_min - nc_final))/nc_final
let error_pc = 100*max(abs(pc_max - pc_final), abs(pc_min - pc_final))/pc_final
let error = max(max(error_n, error_p), max(error_nc, error_pc))

* branch currents, ramped copy against the held copy
let branch_error = 0
let floor = 5e-6
let k = 1
foreach device $branch_devices
  set name = $branch_names[$&k]
  meas tran b_final find @m.xheld.{$device}[id] at=$&t_final
  meas tran b_check find @m.xramp.{$device}[id] at=$&t_check
  meas tran b_max max @m.xramp.{$device}[id] from=$&t_check to=$&t_stop
  meas tran b_min min @m.xramp.{$device}[id] from=$&t_check to=$&t_stop
  let b_error = 100*max(abs(b_max - b_final), abs(b_min - b_final))/abs(b_final)
  if abs(b_final) < floor
    let b_error = 100
  end
  if abs(b_check) < floor
    let b_error = 100
  end
  if b_error > 100
    let b_error = 100
  end
  let b_final_ua = 1e6*abs(b_final)
  let b_check_ua = 1e6*abs(b_check)
  echo "{$name}_held_ua = $&b_final_ua"
  echo "{$name}_ramp_ua = $&b_check_ua"
  echo "{$name}_error_pct = $&b_error"
  if b_error > branch_error
    let branch_error = b_error
  end
  let k = k + 1
end
let error = max(error, branch_error)

* a reference below half its design value counts as not started
if n_final < floor
  let error = 100
end
if p_final < floor
  let error = 100
end
if n_check < floor
  let error = 100
end
if p_check < floor
  let error = 100
end
if error > 100
  let error = 100
end

let vbn_ref_held_ua  = 1e6*n_final
let vbp_ref_held_ua  = 1e6*p_final
let vbn_ref_ramp_ua  = 1e6*n_check
let vbp_ref_ramp_ua  = 1e6*p_check
let sink_drain_v     = sink_drain
let source_drop_v    = vdd_held[0] - source_drain
let bias_power_uw    = 1e6*vdd_held[0]*held_supply
echo "vbn_ref_held_ua = $&vbn_ref_held_ua"
echo "vbp_ref_held_ua = $&vbp_ref_held_ua"
echo "vbn_ref_ramp_ua = $&vbn_ref_ramp_ua"
echo "vbp_ref_ramp_ua = $&vbp_ref_ramp_ua"
echo "sink_drain_v = $&sink_drain_v"
echo "source_drop_v = $&source_drop_v"
echo "bias_power_uw = $&bias_power_uw"
echo "branch_error_pct = $&branch_error"
echo "current_error_pct = $&error"
.endc

.end
