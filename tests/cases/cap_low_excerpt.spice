* Two lines in the form of the kit's low-capacitance corner file, with the
* values of its cap_mim_m3_1 area and width bias, for the estimate's tests.
.param sw_cap_mim_ca = {2e-15+corner_factor*-2.2000000000000002e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027000000000000003,1)
.param sw_cap_mim_dw = {1.5e-07+corner_factor*-9.499999999999999e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
