model_flash: adder gains and flash thresholds for the behavioural model
* ============================================================================
* model_flash.sp    adder gains and flash thresholds for the model
* ============================================================================

.include ../circuits/adder.sp
.include ../circuits/flash.sp

.param vin_cm     = 0.9
.param vo1_cm     = 0.9
.param vo2_cm     = 0.9
.param tper       = 62.5n
.param periods    = 96
.param resolution = 10m
.param cal_v1     = 100m
.param cal_v2     = 200m
.param memory     = 1
.csparam tper={tper} periods={periods} resolution={resolution}
.csparam cal_v1={cal_v1} cal_v2={cal_v2} vdd={vdd} memory={memory}
.csparam tstop={(periods + 1) * tper + 35n}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

vvdd    VDD      0  {vdd}
vvrefp  refp_src 0  {vrefp}
rrefp   refp_src VREFP 10
vvrefn  refn_src 0  {vrefn}
rrefn   refn_src VREFN 10

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Edges at the mid-rail times of the clock generator at tt, 1.5 ns earlier:
* P1 1.0 ns to 32.54 ns, P2 33.94 ns to 62.09 ns, STROBE 30.38 ns to 34.81 ns.

vp1     p1_src   0  pulse(0 {vdd} 0.9n   0.2n 0.2n 31.34n {tper})
vp1b    p1b_src  0  pulse({vdd} 0 0.9n   0.2n 0.2n 31.34n {tper})
vp2     p2_src   0  pulse(0 {vdd} 33.84n 0.2n 0.2n 27.95n {tper})
vp2b    p2b_src  0  pulse({vdd} 0 33.84n 0.2n 0.2n 27.95n {tper})
vstb    stb_src  0  pulse(0 {vdd} 30.28n 0.2n 0.2n 4.23n  {tper})
rp1     p1_src   P1     50
rp1b    p1b_src  P1B    50
rp2     p2_src   P2     50
rp2b    p2b_src  P2B    50
rstb    stb_src  STROBE 50

* Reset holds the latches in precharge for period 0 and is released in P1
* of period 1.
vrst    rst_src  0  pwl(0 0 {tper + 10n} 0 {tper + 11n} {vdd})
rrst    rst_src  RST_N  50

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The control section sets each period's Vin from the decisions so far, and
* at the end steps Vo1 and Vo2 alone for the adder gains. Each input moves
* 34.2 ns into the period before the one that samples it, just after P2
* rises, so that its time points merge with those of the phase edges and
* the adder's bottom plates sit on VCM. The sources step and the 1 ns RC
* behind each gives the edge, so that no breakpoint is added.

vdin    din      0  dc 0
rdin    din      dinf  1k
cdin    dinf     0     1p
vdo1    do1      0  dc 0
rdo1    do1      do1f  1k
cdo1    do1f     0     1p
vdo2    do2      0  dc 0
rdo2    do2      do2f  1k
cdo2    do2f     0     1p

bip     vinp_src 0  v = {vin_cm} + v(dinf) / 2
bin     vinn_src 0  v = {vin_cm} - v(dinf) / 2
b1p     v1p_src  0  v = {vo1_cm} + v(do1f) / 2
b1n     v1n_src  0  v = {vo1_cm} - v(do1f) / 2
b2p     v2p_src  0  v = {vo2_cm} + v(do2f) / 2
b2n     v2n_src  0  v = {vo2_cm} - v(do2f) / 2
rip     vinp_src VINP 100
rin     vinn_src VINN 100
r1p     v1p_src  V1P  100
r1n     v1n_src  V1N  100
r2p     v2p_src  V2P  100
r2n     v2n_src  V2N  100

* ----------------------------------------------------------------------------
* Adder and flash
* ----------------------------------------------------------------------------

xadd    VDD 0 VINP VINN V1P V1N V2P V2N VCM SUMP SUMN P1 P1B P2 P2B adder
xflash  VDD 0 SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI D0 D1 D2 D3 D4 D5 D6 flash

* logic input, wire estimate
cd0     D0 0 5f
cd1     D1 0 5f
cd2     D2 0 5f
cd3     D3 0 5f
cd4     D4 0 5f
cd5     D5 0 5f
cd6     D6 0 5f

* A decision that hangs on a millivolt at the latch input is only as good as
* the solution at the strobe. ngspice's default charge tolerance of 10 fC is
* several volts on the latches' femtofarad nodes, which takes their error
* out of the step control. With it the outer thresholds moved by up to
* 70 mV of V with the inputs of the periods before, with 0.1 fC (or reltol
* 3e-4 and below) they did not. A loose trtol keeps the time points of the
* quiet phases few.
.options chgtol=1e-16 trtol=20

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------
* The latches are searched in turn (D3, D4, D2, D5, D1, D6, D0), each by
* bisection of a window: +/-0.1 V for D3, 0.15 V to 0.45 V above it for D4,
* and +/-80 mV around the step of the two neighbours found before for the
* others. The decisions of earlier periods narrow the window, and a decision
* beyond a guessed end moves that end out by 0.15 V. Once every threshold is
* known to the resolution, one period well above D6 and a descending sweep
* test each latch just below its threshold after a decision of 1, and an
* ascending sweep just above it after a decision of 0. Four periods of
* Vo1 = +/-cal_v1 and Vo2 = +/-cal_v2 end the run. The bench script
* recomputes every bracket from the waveforms, so the search only chooses
* where to test.

.control
save v(sump) v(sumn) v(strobe) v(vinp) v(vinn) v(v1p) v(v1n) v(v2p) v(v2n)
save v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vcm) v(vcmi) v(vrefp) v(vrefn)

let ideal = vector(7)
let ideal = (2 * ideal - 6) / 7
let found = vector(7) * 0
let dnow = found
let vnom = vector(periods + 2) * 0
let history = vector((periods + 2) * 7) * 0
let lo = 0
let hi = 0
let fl = 0
let fh = 0
let window = 0.08
let widen = 0.15
let vmax = 1.6
let kmax = 14
compose order values 3 4 2 5 1 6 0

let phase = 1
let k = 0
let tests = 0
let sweep = 0
let n = 1
let tnext = tper + 34.2n
stop when time > $&tnext
tran 1n $&tstop 0 2.5n

while n lt periods
  * decisions of period n, held since the strobe
  let last = length(time) - 1
  let dnow[0] = v(d0)[last] gt vdd / 2
  let dnow[1] = v(d1)[last] gt vdd / 2
  let dnow[2] = v(d2)[last] gt vdd / 2
  let dnow[3] = v(d3)[last] gt vdd / 2
  let dnow[4] = v(d4)[last] gt vdd / 2
  let dnow[5] = v(d5)[last] gt vdd / 2
  let dnow[6] = v(d6)[last] gt vdd / 2
  let j = 0
  while j lt 7
    let history[n * 7 + j] = dnow[j]
    let j = j + 1
  end

  * bracket of the latch under search
  if phase eq 1 and tests gt 0
    let i = order[k]
    let vtest = vnom[n]
    if dnow[i] eq 1
      if vtest lt hi or fh eq 0
        let hi = min(hi, vtest)
        let fh = 1
      end
      if vtest le lo and fl eq 0
        let lo = vtest - widen
      end
    else
      if vtest gt lo or fl eq 0
        let lo = max(lo, vtest)
        let fl = 1
      end
      if vtest ge hi and fh eq 0
        let hi = vtest + widen
      end
    end
  end

  * next test
  let choosing = 1
  let vnext = 0
  let first = 0
  let second = 0
  while choosing
    if phase eq 1
      if tests eq 0
        * window of the next latch, narrowed by the decisions so far
        let i = order[k]
        if i eq 3
          let lo = -0.1
          let hi = 0.1
        end
        if i eq 4
          let lo = found[3] + 0.15
          let hi = found[3] + 0.45
        end
        if i gt 4
          let lo = 2 * found[i - 1] - found[i - 2] - window
          let hi = 2 * found[i - 1] - found[i - 2] + window
        end
        if i lt 3
          let lo = 2 * found[i + 1] - found[i + 2] - window
          let hi = 2 * found[i + 1] - found[i + 2] + window
        end
        let fl = 0
        let fh = 0
        let m = 1
        while m le n
          let vm = vnom[m]
          if vm gt lo and vm lt hi
            if history[m * 7 + i] eq 1
              let hi = vm
              let fh = 1
            else
              let lo = vm
              let fl = 1
            end
          end
          let m = m + 1
        end
      end
      let i = order[k]
      if (hi - lo le resolution) * fl * fh eq 1 or tests ge kmax
        let found[i] = (lo + hi) / 2
        let k = k + 1
        let tests = 0
        if k ge 7
          let phase = 2
          let sweep = 0
        end
      else
        if hi - lo gt resolution
          let vnext = (lo + hi) / 2
        else
          if fl eq 0
            let vnext = lo
          else
            let vnext = hi
          end
        end
        let tests = tests + 1
        let choosing = 0
      end
    else
      * sweeps: one period above D6, then down and up across every
      * threshold, then the adder's calibration; without the latch memory
      * sweeps only the calibration
      if memory eq 0 and sweep lt 15
        let sweep = 15
      end
      if sweep eq 0
        let vnext = found[6] + 0.15
      end
      if sweep ge 1 and sweep le 7
        let vnext = found[7 - sweep] - resolution
      end
      if sweep ge 8 and sweep le 14
        let vnext = found[sweep - 8] + resolution
      end
      if sweep eq 15
        let first = cal_v1
      end
      if sweep eq 16
        let first = -cal_v1
      end
      if sweep eq 17
        let second = cal_v2
      end
      if sweep eq 18
        let second = -cal_v2
      end
      if sweep ge 19
        let phase = 3
      end
      let sweep = sweep + 1
      let choosing = 0
    end
  end
  if phase eq 3
    break
  end

  * inputs of period n + 1
  let vnext = min(vmax, max(-vmax, vnext))
  let vnom[n + 1] = vnext
  alter vdin dc = $&vnext
  alter vdo1 dc = $&first
  alter vdo2 dc = $&second
  let n = n + 1
  let tnext = n * tper + 34.2n
  delete all
  stop when time > $&tnext
  resume
end

let last_period = n
print last_period
set wr_singlescale
set wr_vecnames
wrdata flash.txt v(sump) v(sumn) v(strobe) v(vinp) v(vinn) v(v1p) v(v1n) v(v2p) v(v2n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(vcm) v(vcmi) v(vrefp) v(vrefn)
quit
.endc

.end
