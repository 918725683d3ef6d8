* ============================================================================
* drive.sp    logic drive of the DAC switches in block testbenches
* ============================================================================
* In the modulator the DWA logic gates its selection with P2 and drives the
* reference switches through its output bridge. A block testbench gets the
* same gating and bridge edges from one selection line.

.subckt drive SEL P2 UP UPB DN DNB
abin  [SEL P2] [sel_d p2_d] drive_input
aup   [sel_d p2_d] up_d drive_and
adn   [~sel_d p2_d] dn_d drive_and
aupb  up_d upb_d drive_not
adnb  dn_d dnb_d drive_not
aout  [up_d upb_d dn_d dnb_d] [UP UPB DN DNB] drive_output

.model drive_input  adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model drive_and    d_and (rise_delay=1p fall_delay=1p)
.model drive_not    d_inverter (rise_delay=1p fall_delay=1p)
.model drive_output dac_bridge (out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.ends drive
