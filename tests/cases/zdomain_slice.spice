* ==================================================================
* zdomain_slice.spice  Hand-summed capacitors for the z-domain tests
* ==================================================================

* With kit values of 50 fF (w=8 l=3) and 25 fF (w=4 l=3):
* Cs 212 fF, Cf 106 fF, Ccn 75 fF, Ccp 100 fF, other on x 7 fF,
* fo to out 7.5 fF, everything on fo 133.5 fF.
* The phi2 switch is X2 and X3, with fo on X2's drain and X3's source.
* X4 is the rst switch, X5 the x switch.
.subckt col_slice col out vref vbp vbn vcp vcn phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b vdd vss
X0 nc gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.71 pd=12.57 as=1.71 ps=12.57 w=6 l=0.7
X2 fo phi2 out vss sky130_fd_pr__nfet_01v8_lvt ad=0.24 pd=2.25 as=0.12 ps=1.12 w=0.84 l=0.35
X3 out phi2_b fo vdd sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.12 as=0.24 ps=2.25 w=0.84 l=0.35
X4 vref rst_b fo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X5 x phi1_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2
+ l=0.35
Xcs_0 x col sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Xcs_1 x col sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Xcs_2 col x sky130_fd_pr__cap_mim_m3_1 l=3 w=8
Xcs_3 x col sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Xcf_0 x fo sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Xcf_1 fo x sky130_fd_pr__cap_mim_m3_1 w=8
+ l=3
Xccn_0 x gn sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Xccn_1 x gn sky130_fd_pr__cap_mim_m3_1 w=4 l=3
Xccp_0 x gp sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Xccp_1 gp x sky130_fd_pr__cap_mim_m3_1 w=8 l=3
Cw0 col x 12f
Cw1 fo x 6e-15
Cw2 x vss 4.5f
Cw3 vdd x 2.5e-15
Cw4 fo out 7.5f
Cw5 fo vss 10f
Cw6 col fo 0.01p
Cw7 x x 3f
Cw8 out vss 20f
.ends col_slice
