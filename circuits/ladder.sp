* ============================================================================
* ladder.sp    reference ladder for the flash thresholds and common modes
* ============================================================================

.subckt ladder VSS VREFP VREFN VCM VCMI T1P T1N T2P T2N T3P T3N

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
* 52 equal units of about 1.03 kohm from VREFN to VREFP, so one unit is 1/52 V
* and the ratios hold over corners whatever the contact share of each unit.

* VREFN to VCMI
XR1   N1     VREFN  VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR2   N2     N1     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR3   N3     N2     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR4   N4     N3     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR5   VCMI   N4     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1

* VCMI to T3N
XR6   N6     VCMI   VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR7   N7     N6     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR8   N8     N7     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR9   N9     N8     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR10  N10    N9     VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR11  N11    N10    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR12  N12    N11    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR13  N13    N12    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR14  N14    N13    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR15  N15    N14    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR16  N16    N15    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR17  N17    N16    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR18  N18    N17    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR19  N19    N18    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR20  N20    N19    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR21  N21    N20    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR22  N22    N21    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR23  T3N    N22    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1

* thresholds
XR24  T2N    T3N    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR25  T1N    T2N    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR26  VCM    T1N    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR27  T1P    VCM    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR28  T2P    T1P    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR29  T3P    T2P    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1

* T3P to VREFP
XR30  N30    T3P    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR31  N31    N30    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR32  N32    N31    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR33  N33    N32    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR34  N34    N33    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR35  N35    N34    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR36  N36    N35    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR37  N37    N36    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR38  N38    N37    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR39  N39    N38    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR40  N40    N39    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR41  N41    N40    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR42  N42    N41    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR43  N43    N42    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR44  N44    N43    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR45  N45    N44    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR46  N46    N45    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR47  N47    N46    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR48  N48    N47    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR49  N49    N48    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR50  N50    N49    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR51  N51    N50    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1
XR52  VREFP  N51    VSS sky130_fd_pr__res_high_po W=1 L=2 mult=1

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

XCCM  VCM  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5 $ switched loads in every phase
XCCMI VCMI VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=5
XCT1P T1P  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2
XCT1N T1N  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2
XCT2P T2P  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2
XCT2N T2N  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2
XCT3P T3P  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2
XCT3N T3N  VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2

* wire estimate
CW1 VCM  VSS 5f
CW2 VCMI VSS 5f
CW3 T1P  VSS 5f
CW4 T1N  VSS 5f
CW5 T2P  VSS 5f
CW6 T2N  VSS 5f
CW7 T3P  VSS 5f
CW8 T3N  VSS 5f

.ends ladder
