* ==================================================================
* noise_slice.spice  One device a role, for the noise tests
* ==================================================================

* Capacitors by hand: x carries 100 fF (Cs) + 50 fF (Cf) + 2 fF,
* gn 40 fF (Ccn), gp 40 fF (Ccp), fo 50 fF (Cf) + 1 fF.
* The auto-zero switch has two fingers, X2 and X3, one with its
* drain and source swapped, as an extraction may leave them.
.subckt col_slice col out vref vbp vbn vcp vcn phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b vdd vss
X0 x phi1_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X2 gn phi1e out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X3 out phi1e gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X4 gn phi1e_b out vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X5 gp phi1 vbp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7
X6 gp phi1_b vbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.7
X7 fo rst_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X8 fo phi2 out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X9 out phi2_b fo vdd sky130_fd_pr__pfet_01v8_lvt w=2
+ l=0.35
X10 col vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X11 pc gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
X12 out vcp pc vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5
X13 out vcn nc vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X14 nc gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.7
Xcs_0 x col sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcs_1 col x sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xcf_0 x fo sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xccn_0 x gn sky130_fd_pr__cap_mim_m3_1 w=4 l=5
Xccp_0 gp x sky130_fd_pr__cap_mim_m3_1 w=4 l=5
Cw0 x vss 2f
Cw1 fo out 1e-15
.ends col_slice
