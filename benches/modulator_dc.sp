modulator_dc: whole modulator at a DC input
* ============================================================================
* modulator_dc.sp    whole modulator at a DC input
* ============================================================================
* benches/modulator.py runs this deck under signoff with the corner's models,
* reads the waveforms it writes and prints the figures.

.include ../circuits/modulator.sp

.param dc_input = 0
.param vin_cm   = 0.9
.param period   = 62.5n
.param settle   = 16
.param counted  = 256

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
* The references come from the test equipment through 10 ohm.

vvdd    VDD      0  {vdd}
vvss    VSS      0  0
vvrefp  refp_src 0  {vrefp}
rrefp   refp_src VREFP 10
vvrefn  refn_src 0  {vrefn}
rrefn   refn_src VREFN 10

* ----------------------------------------------------------------------------
* Input, clock and reset
* ----------------------------------------------------------------------------

vinp    inp_src  0  {vin_cm + dc_input / 2}
rinp    inp_src  VINP 100
vinn    inn_src  0  {vin_cm - dc_input / 2}
rinn    inn_src  VINN 100

* 16 MHz with 1 ns edges through 50 ohm
vclk    clk_src  0  pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
rclk    clk_src  CLK 50

* Reset is held for two periods and released during P1.
vrst    rst_src  0  pwl(0 0 {2 * period + 10n} 0 {2 * period + 11n} {vdd})
rrst    rst_src  RST_N 50

xdut VDD VSS VINP VINN VREFP VREFN CLK RST_N CODE0 CODE1 CODE2 modulator

* The flash outputs start at mid-rail, the worst case for the logic's bridges.
.ic v(xdut.D0)={vdd / 2} v(xdut.D1)={vdd / 2} v(xdut.D2)={vdd / 2} v(xdut.D3)={vdd / 2}
+   v(xdut.D4)={vdd / 2} v(xdut.D5)={vdd / 2} v(xdut.D6)={vdd / 2}

* d_cosim drops output events that fall inside its own delay, which the flash
* outputs do when several latches resolve within a nanosecond. The 2 ns logic
* delay therefore sits in the input bridge, and the model's own is 1 ps.
.model dwa_logic d_cosim simulation="ivlng" sim_args=["./dwa_cosim.vvp"] delay=1e-12

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Averages cover the counted periods. The digital nodes are resampled on a
* 0.5 ns grid for the period samples, and the time step is held to 5 ns.
* The control section ends with quit, because ngspice in batch mode would
* otherwise run the transient a second time with the co-simulation spent.
* The strobe edges are timed inside the clock generator, so no breakpoint
* announces them. With xtrtol above 3 the solver reaches them in steps of
* 0.3 ns to 0.5 ns and the latches can settle on a state that their inputs
* never called for. ngspice's own choice with XSPICE devices is 1, which
* gave the same codes as 3 at twice the time points. Device bypass skips the
* many switches and gates whose terminals have not moved.

.options klu bypass=1
.csparam tstop = {(settle + counted) * period}

.meas tran idd_avg   avg i(vvdd)   from={settle * period} to={(settle + counted) * period}
.meas tran irefp_avg avg i(vvrefp) from={settle * period} to={(settle + counted) * period}
.meas tran irefn_avg avg i(vvrefn) from={settle * period} to={(settle + counted) * period}
.meas tran vrefp_pin avg v(VREFP)  from={settle * period} to={(settle + counted) * period}
.meas tran vrefn_pin avg v(VREFN)  from={settle * period} to={(settle + counted) * period}
.meas tran ladder_a  avg @r.xdut.xflash.xlad.xr1.rbody[i] from={settle * period} to={(settle + counted) * period}

.control
save CODE0 CODE1 CODE2
save xdut.UP0 xdut.UP1 xdut.UP2 xdut.UP3 xdut.UP4 xdut.UP5 xdut.UP6 xdut.UPB0 xdut.UPB1 xdut.UPB2 xdut.UPB3 xdut.UPB4 xdut.UPB5 xdut.UPB6 xdut.DN0 xdut.DN1 xdut.DN2 xdut.DN3 xdut.DN4 xdut.DN5 xdut.DN6 xdut.DNB0 xdut.DNB1 xdut.DNB2 xdut.DNB3 xdut.DNB4 xdut.DNB5 xdut.DNB6
save xdut.D0 xdut.D1 xdut.D2 xdut.D3 xdut.D4 xdut.D5 xdut.D6 xdut.LCLK RST_N
save VREFP VREFN i(vvdd) i(vvrefp) i(vvrefn) @r.xdut.xflash.xlad.xr1.rbody[i]
save xdut.STROBE xdut.SUMP xdut.SUMN xdut.P1 xdut.P2 xdut.P1E xdut.P2E
set xtrtol=3
tran 0.5n $&tstop 0 5n
let time_points = length(time)
print time_points
rusage all
set wr_singlescale
set wr_vecnames
wrdata analog.txt xdut.STROBE xdut.SUMP xdut.SUMN xdut.P1 xdut.P2 xdut.P1E xdut.P2E xdut.LCLK xdut.UP0 xdut.UP1 xdut.UP2 xdut.UP3 xdut.UP4 xdut.UP5 xdut.UP6 xdut.DN0 xdut.DN1 xdut.DN2 xdut.DN3 xdut.DN4 xdut.DN5 xdut.DN6
linearize CODE0 CODE1 CODE2 xdut.UP0 xdut.UP1 xdut.UP2 xdut.UP3 xdut.UP4 xdut.UP5 xdut.UP6 xdut.UPB0 xdut.UPB1 xdut.UPB2 xdut.UPB3 xdut.UPB4 xdut.UPB5 xdut.UPB6 xdut.DN0 xdut.DN1 xdut.DN2 xdut.DN3 xdut.DN4 xdut.DN5 xdut.DN6 xdut.DNB0 xdut.DNB1 xdut.DNB2 xdut.DNB3 xdut.DNB4 xdut.DNB5 xdut.DNB6 xdut.D0 xdut.D1 xdut.D2 xdut.D3 xdut.D4 xdut.D5 xdut.D6 xdut.LCLK RST_N
wrdata digital.txt CODE0 CODE1 CODE2 xdut.UP0 xdut.UP1 xdut.UP2 xdut.UP3 xdut.UP4 xdut.UP5 xdut.UP6 xdut.UPB0 xdut.UPB1 xdut.UPB2 xdut.UPB3 xdut.UPB4 xdut.UPB5 xdut.UPB6 xdut.DN0 xdut.DN1 xdut.DN2 xdut.DN3 xdut.DN4 xdut.DN5 xdut.DN6 xdut.DNB0 xdut.DNB1 xdut.DNB2 xdut.DNB3 xdut.DNB4 xdut.DNB5 xdut.DNB6 xdut.D0 xdut.D1 xdut.D2 xdut.D3 xdut.D4 xdut.D5 xdut.D6 xdut.LCLK RST_N
quit
.endc

.end
