* ============================================================================
* modulator.sp    second-order feedforward modulator, top level
* ============================================================================
* The testbench defines the d_cosim model dwa_logic, because its file path
* belongs to the run folder.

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
+      SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6
+      P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N O1P O1N VBP VBPC VBN VBNC integrator1

xint2  VDD VSS O1P O1N VCM VCMI
+      P1 P1B P1E P1EB P2 P2B P2E P2EB RST_N O2P O2N VBP VBPC VBN VBNC integrator2

xadder VDD VSS VINP VINN O1P O1N O2P O2N VCM SUMP SUMN P1 P1B P2 P2B adder

xflash VDD VSS SUMP SUMN VREFP VREFN STROBE RST_N VCM VCMI
+      D0 D1 D2 D3 D4 D5 D6 flash

* ----------------------------------------------------------------------------
* Data weighted averaging
* ----------------------------------------------------------------------------
* Bracketed lists reach the logic in order: clk, rst_n, thermo[0..6] in and
* sel[0..6], code[0..2] out. The 2 ns of logic path delay from the flash to
* SEL sits in the thermometer bridge. The input bridges have a single
* threshold at vdd/2 and never report an unknown state, so Icarus sees
* exactly one edge per clock transition. An unknown output drives vdd/2,
* which the testbench counts.
* The clock and reset bridges carry no delay. The pointer moves at the start
* of P1 and SEL is read only in P2, so the clock path's delay changes no
* selection, and without it the logic's events fall inside the time steps
* of the clock edges.

adwa_ck  [LCLK RST_N] [dwa_clk dwa_rst_n] dwa_clock
adwa_in  [D0 D1 D2 D3 D4 D5 D6]
+        [dwa_t0 dwa_t1 dwa_t2 dwa_t3 dwa_t4 dwa_t5 dwa_t6] dwa_input
adwa     [dwa_clk dwa_rst_n dwa_t0 dwa_t1 dwa_t2 dwa_t3 dwa_t4 dwa_t5 dwa_t6]
+        [dwa_s0 dwa_s1 dwa_s2 dwa_s3 dwa_s4 dwa_s5 dwa_s6 dwa_c0 dwa_c1 dwa_c2] dwa_logic
adwa_out [dwa_s0 dwa_s1 dwa_s2 dwa_s3 dwa_s4 dwa_s5 dwa_s6 dwa_c0 dwa_c1 dwa_c2]
+        [SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 CODE0 CODE1 CODE2] dwa_output

.model dwa_clock  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dwa_input  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=2n fall_delay=2n)
.model dwa_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* SEL wire load
cw_sel0 SEL0 VSS 10f
cw_sel1 SEL1 VSS 10f
cw_sel2 SEL2 VSS 10f
cw_sel3 SEL3 VSS 10f
cw_sel4 SEL4 VSS 10f
cw_sel5 SEL5 VSS 10f
cw_sel6 SEL6 VSS 10f

.ends modulator
