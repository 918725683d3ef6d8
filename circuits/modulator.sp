* ============================================================================
* modulator.sp    second-order feedforward modulator, top level
* ============================================================================
* The testbench defines the d_cosim model dwa_logic with delay=1e-12,
* because d_cosim drops output events that fall inside its own delay. Its
* file path belongs to the run folder.

.include bias.sp
.include clockgen.sp
.include integrator1.sp
.include integrator2.sp
.include adder.sp
.include flash.sp

.subckt modulator VDD VSS VINP VINN VREFP VREFN CLK RST_N CODE0 CODE1 CODE2

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------

xbias  VDD VSS VBP VBPC VBN VBNC bias

xclock VDD VSS CLK P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE LCLK clockgen

xint1  VDD VSS VINP VINN VREFP VREFN VCM VCMI
+      UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+      DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6
+      P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N O1P O1N VBP VBPC VBN VBNC integrator1

xint2  VDD VSS O1P O1N VCM VCMI
+      P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N O2P O2N VBP VBPC VBN VBNC integrator2

xadder VDD VSS VINP VINN O1P O1N O2P O2N VCM SUMP SUMN P1 P1B P2 P2B adder

xflash VDD VSS SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI
+      D0 D1 D2 D3 D4 D5 D6 flash

* ----------------------------------------------------------------------------
* Data weighted averaging
* ----------------------------------------------------------------------------
* Bracketed lists reach the logic in order: clk, rst_n, thermo[0..6], p2 in,
* and up, up_n, down and down_n of units 0 to 6, then code[0..2] out. The
* logic gates the selection with P2 and drives the DAC's reference switches
* itself. The 2 ns of logic path delay from the flash to the selection sits in
* the thermometer bridge. The input bridges have a single threshold at vdd/2
* and never report an unknown state, so Icarus sees exactly one edge per
* transition. An unknown output drives vdd/2, which the testbench counts.
* The clock, reset and P2 bridges carry no delay, so the logic's events fall
* inside the time steps of the analog edges that cause them.

adwa_ck  [LCLK RST_N P2] [dwa_clk dwa_rst_n dwa_p2] dwa_clock
adwa_in  [D0 D1 D2 D3 D4 D5 D6]
+        [dwa_t0 dwa_t1 dwa_t2 dwa_t3 dwa_t4 dwa_t5 dwa_t6] dwa_input
adwa     [dwa_clk dwa_rst_n dwa_t0 dwa_t1 dwa_t2 dwa_t3 dwa_t4 dwa_t5 dwa_t6 dwa_p2]
+        [dwa_u0 dwa_u1 dwa_u2 dwa_u3 dwa_u4 dwa_u5 dwa_u6
+         dwa_ub0 dwa_ub1 dwa_ub2 dwa_ub3 dwa_ub4 dwa_ub5 dwa_ub6
+         dwa_d0 dwa_d1 dwa_d2 dwa_d3 dwa_d4 dwa_d5 dwa_d6
+         dwa_db0 dwa_db1 dwa_db2 dwa_db3 dwa_db4 dwa_db5 dwa_db6 dwa_c0 dwa_c1 dwa_c2] dwa_logic
adwa_out [dwa_u0 dwa_u1 dwa_u2 dwa_u3 dwa_u4 dwa_u5 dwa_u6
+         dwa_ub0 dwa_ub1 dwa_ub2 dwa_ub3 dwa_ub4 dwa_ub5 dwa_ub6
+         dwa_d0 dwa_d1 dwa_d2 dwa_d3 dwa_d4 dwa_d5 dwa_d6
+         dwa_db0 dwa_db1 dwa_db2 dwa_db3 dwa_db4 dwa_db5 dwa_db6 dwa_c0 dwa_c1 dwa_c2]
+        [UP0 UP1 UP2 UP3 UP4 UP5 UP6 UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6
+         DN0 DN1 DN2 DN3 DN4 DN5 DN6 DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 CODE0 CODE1 CODE2] dwa_output

.model dwa_clock  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dwa_input  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n)
.model dwa_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* drive line wire load
cw_up0 UP0 VSS 10f
cw_up1 UP1 VSS 10f
cw_up2 UP2 VSS 10f
cw_up3 UP3 VSS 10f
cw_up4 UP4 VSS 10f
cw_up5 UP5 VSS 10f
cw_up6 UP6 VSS 10f
cw_upb0 UPB0 VSS 10f
cw_upb1 UPB1 VSS 10f
cw_upb2 UPB2 VSS 10f
cw_upb3 UPB3 VSS 10f
cw_upb4 UPB4 VSS 10f
cw_upb5 UPB5 VSS 10f
cw_upb6 UPB6 VSS 10f
cw_dn0 DN0 VSS 10f
cw_dn1 DN1 VSS 10f
cw_dn2 DN2 VSS 10f
cw_dn3 DN3 VSS 10f
cw_dn4 DN4 VSS 10f
cw_dn5 DN5 VSS 10f
cw_dn6 DN6 VSS 10f
cw_dnb0 DNB0 VSS 10f
cw_dnb1 DNB1 VSS 10f
cw_dnb2 DNB2 VSS 10f
cw_dnb3 DNB3 VSS 10f
cw_dnb4 DNB4 VSS 10f
cw_dnb5 DNB5 VSS 10f
cw_dnb6 DNB6 VSS 10f

.ends modulator
