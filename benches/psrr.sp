col_slice supply rejection from a quasi-static supply step
* ==================================================================
* psrr.sp  Column slice supply rejection, supply step, SKY130
* ==================================================================

.include pixel3t.spice
.include bias.spice

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------

* ibias_ua and vref_v follow [bias] of configs/sky130.toml.
.param vdd      = 1.2
.param vpix     = 1.8
.param vrst     = {vpix - 0.3}
.param vref_v   = 0.60
.param ibias_ua = 0.10
.param ripple   = 10m

* ------------------------------------------------------------------
* Supplies and loads
* ------------------------------------------------------------------

* Only vdd moves. The pixel supply, vref and ibias are clean bench
* sources. The step ramps in phi1 of period 16, ahead of the auto-zero
* opening at 465 ns.
Vdd   vdd  0 PWL(0 {vdd}  16.1u {vdd}  16.2u {vdd + ripple})
Vss   vss  0 0
Vpix  vpix 0 {vpix}
Vrst  vrst 0 {vrst}
Vref  vref 0 {vref_v}
Cout  out  0 500f
Ccol  col  0 500f

* ------------------------------------------------------------------
* Pixel
* ------------------------------------------------------------------

* dark pixel, reset early in every phi2 as in the step bench
Xpixel  col light vpix vrst rst_pix sel_pix vss pixel3t photo=0
Vsel    sel_pix 0 {vpix}
Vlight  light   0 0

* The pixel stays in reset from the start to the first reset edge, so
* the operating point has the photodiode at vrst.
Vreset  rst_pix 0 PULSE(0 {vpix} 495n 1n 1n 984n 1u)

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------

* The run starts inside phi1, so the operating point is the auto-zero
* state. phi1 and phi1e rise in the last nanosecond of each period.
Vphi1    phi1_in    0 PULSE({vdd} 0 469n 1n 1n 529n 1u)
Vphi1b   phi1_b_in  0 PULSE(0 {vdd} 469n 1n 1n 529n 1u)
Vphi1e   phi1e_in   0 PULSE({vdd} 0 464n 1n 1n 534n 1u)
Vphi1eb  phi1e_b_in 0 PULSE(0 {vdd} 464n 1n 1n 534n 1u)
Vphi2    phi2_in    0 PULSE(0 {vdd} 480n 1n 1n 508n 1u)
Vphi2b   phi2_b_in  0 PULSE({vdd} 0 480n 1n 1n 508n 1u)

* Every phase line has its own buffer on vdd, rst included.
Xbphi1   phi1_in    phi1    vdd vss phase_buffer
Xbphi1b  phi1_b_in  phi1_b  vdd vss phase_buffer
Xbphi1e  phi1e_in   phi1e   vdd vss phase_buffer
Xbphi1eb phi1e_b_in phi1e_b vdd vss phase_buffer
Xbphi2   phi2_in    phi2    vdd vss phase_buffer
Xbphi2b  phi2_b_in  phi2_b  vdd vss phase_buffer
Xbrst    phi1_in    rst     vdd vss phase_buffer
Xbrstb   phi1_b_in  rst_b   vdd vss phase_buffer

* ------------------------------------------------------------------
* Slice
* ------------------------------------------------------------------

Xdut col out vref vbp vbn vcp vcn phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b vdd vss col_slice

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------

* reltol is 1e-6 because the gates and x float in phi2 and keep the
* Newton error of every switch edge as charge. At the default of 1e-3
* the dark output moved in steps of 0.4 mV from period to period and
* the step response changed fourfold with the time step. At 1e-6 the
* samples scatter by about 3 uV.
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
* twelve digits, so that time points closer than the default six digits
* resolve still increase in the table
set numdgt=12
save v(out) v(vdd)
tran 0.2n 32u 0 2n
wrdata psrr_wave.txt v(out) v(vdd)
echo "period       = 1e-6"    > psrr_times.txt
echo "read_at      = 989e-9"  >> psrr_times.txt
echo "low_periods  = 16"      >> psrr_times.txt
echo "high_periods = 16"      >> psrr_times.txt
.endc

.end
