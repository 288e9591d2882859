* ==================================================================
* bias.spice  Bench bias edge and phase buffers, SKY130
* ==================================================================

* ibias_ua is a parameter of the deck that includes this file.

* ------------------------------------------------------------------
* Bias edge
* ------------------------------------------------------------------

* Every reference branch carries ibias. Each reference device is four
* units in series, four times over in parallel, which keeps a unit's W/L
* at sixteen times its area, for matching. The slice's inverter PMOS and
* its column source are whole numbers of the units, as the sizing chooses.
Ibias    vdd      vbn      {ibias_ua*1u}
Xrefn_0   vbn       vbn   vrefn0a   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_1   vrefn0a   vbn   vrefn0b   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_2   vrefn0b   vbn   vrefn0c   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_3   vrefn0c   vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_4   vbn       vbn   vrefn1a   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_5   vrefn1a   vbn   vrefn1b   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_6   vrefn1b   vbn   vrefn1c   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_7   vrefn1c   vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_8   vbn       vbn   vrefn2a   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_9   vrefn2a   vbn   vrefn2b   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_10  vrefn2b   vbn   vrefn2c   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_11  vrefn2c   vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_12  vbn       vbn   vrefn3a   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_13  vrefn3a   vbn   vrefn3b   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_14  vrefn3b   vbn   vrefn3c   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefn_15  vrefn3c   vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_0  vbp       vbn   vsinkp0a  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_1  vsinkp0a  vbn   vsinkp0b  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_2  vsinkp0b  vbn   vsinkp0c  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_3  vsinkp0c  vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_4  vbp       vbn   vsinkp1a  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_5  vsinkp1a  vbn   vsinkp1b  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_6  vsinkp1b  vbn   vsinkp1c  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_7  vsinkp1c  vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_8  vbp       vbn   vsinkp2a  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_9  vsinkp2a  vbn   vsinkp2b  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_10 vsinkp2b  vbn   vsinkp2c  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_11 vsinkp2c  vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_12 vbp       vbn   vsinkp3a  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_13 vsinkp3a  vbn   vsinkp3b  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_14 vsinkp3b  vbn   vsinkp3c  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkp_15 vsinkp3c  vbn   vss       vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xrefp_0   vbp       vbp   vrefp0a   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_1   vrefp0a   vbp   vrefp0b   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_2   vrefp0b   vbp   vrefp0c   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_3   vrefp0c   vbp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_4   vbp       vbp   vrefp1a   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_5   vrefp1a   vbp   vrefp1b   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_6   vrefp1b   vbp   vrefp1c   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_7   vrefp1c   vbp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_8   vbp       vbp   vrefp2a   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_9   vrefp2a   vbp   vrefp2b   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_10  vrefp2b   vbp   vrefp2c   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_11  vrefp2c   vbp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_12  vbp       vbp   vrefp3a   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_13  vrefp3a   vbp   vrefp3b   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_14  vrefp3b   vbp   vrefp3c   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xrefp_15  vrefp3c   vbp   vdd       vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2

* cascode gates
* Each cascode branch is four units in series, so it carries a quarter
* of ibias at the current density of a single unit.
Xsinkc_0 vcp      vbn      vsinkc0  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkc_1 vsinkc0  vbn      vsinkc1  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkc_2 vsinkc1  vbn      vsinkc2  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsinkc_3 vsinkc2  vbn      vss      vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xcasp_0  vcp      vcp      vcasp0   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xcasp_1  vcasp0   vcp      vcasp1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xcasp_2  vcasp1   vcp      vcasp2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xcasp_3  vcasp2   vcp      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12
Xsrcc_0  vcn      vbp      vsrcc0   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xsrcc_1  vsrcc0   vbp      vsrcc1   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xsrcc_2  vsrcc1   vbp      vsrcc2   vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xsrcc_3  vsrcc2   vbp      vdd      vdd  sky130_fd_pr__pfet_01v8_lvt w=0.84 l=2
Xcasn_0  vcn      vcn      vcasn0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8
Xcasn_1  vcasn0   vcn      vcasn1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8
Xcasn_2  vcasn1   vcn      vcasn2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8
Xcasn_3  vcasn2   vcn      vss      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=8

* decoupling
Xdecap_bp vbp     vdd     sky130_fd_pr__cap_mim_m3_1 w=20 l=25
Xdecap_bn vbn     vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=25
Xdecap_cp vcp     vdd     sky130_fd_pr__cap_mim_m3_1 w=20 l=25
Xdecap_cn vcn     vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* ------------------------------------------------------------------
* Phase buffer
* ------------------------------------------------------------------

.subckt phase_buffer in out vdd vss
Xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends phase_buffer
