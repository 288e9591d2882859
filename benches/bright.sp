col_slice bright pixel lit through whole periods
* ==================================================================
* bright.sp  Column slice read of a bright 3T pixel, SKY130
* ==================================================================

.include pixel3t.spice
.include bias.spice

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------

* ibias_ua and vref_v follow [bias] of configs/sky130.toml. iph is the
* photocurrent of the first run, and the second run sets 1.12 uA.
.param vdd      = 1.2
.param vpix     = 1.8
.param vrst     = {vpix - 0.3}
.param vref_v   = 0.60
.param ibias_ua = 0.10
.param iph      = 124n

* ------------------------------------------------------------------
* Supplies and loads
* ------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vpix  vpix 0 {vpix}
Vrst  vrst 0 {vrst}
Vref  vref 0 {vref_v}
Cout  out  0 500f
Ccol  col  0 500f

* ------------------------------------------------------------------
* Pixel
* ------------------------------------------------------------------

Xpixel  col light vpix vrst rst_pix sel_pix vss pixel3t photo={iph}
Vsel    sel_pix 0 {vpix}

* Reset is asserted low early in phi2, as in the step bench. The pixel
* stays in reset from the start to the first reset edge, so the
* operating point has the photodiode at vrst.
Vreset rst_pix 0 PULSE(0 {vpix} 495n 1n 1n 984n 1u)

* The light comes on in the gap after the dark reference period and
* stays on, so the first lit period integrates from the gap and the
* second through a whole period from its own reset.
Vlight light 0 PWL(3990n 0  3991n 1)

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------

* The run starts inside phi1 with the pixel in reset, so the operating
* point is the auto-zero state. Three dark periods let the bias lines
* settle before the dark reference period. phi1 and phi1e rise in the
* last nanosecond of each period.
Vphi1  phi1_in  0 PULSE({vdd} 0 469n 1n 1n 529n 1u)
Vphi1e phi1e_in 0 PULSE({vdd} 0 464n 1n 1n 534n 1u)
Vphi2  phi2_in  0 PULSE(0 {vdd} 480n 1n 1n 508n 1u)

* complements
Ephi1b  phi1_b_in  0 vdd phi1_in  1
Ephi1eb phi1e_b_in 0 vdd phi1e_in 1
Ephi2b  phi2_b_in  0 vdd phi2_in  1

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

* reltol is 1e-6 because the floating gates and x keep the Newton error
* of every switch edge as charge, as in the step bench.
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
* twelve digits, so that time points closer than the default six digits
* resolve still increase in the table
set numdgt=12

* Each photocurrent has a run of its own from the same dark start. A
* single 10 us run with a dark period between the levels left the dark
* output 3 mV off and read the 1.12 uA share 1.4 points away from that
* of a run of its own.

* 124 nA, the iph of the deck
tran 0.2n 6u 0 2n
wrdata bright_124n_wave.txt v(out) v(col) v(xpixel.pd)

* 1.12 uA
alterparam iph = 1.12e-6
reset
tran 0.2n 6u 0 2n
wrdata bright_1u12_wave.txt v(out) v(col) v(xpixel.pd)

echo "period     = 1e-6"    > bright_times.txt
echo "dark_start = 3e-6"    >> bright_times.txt
echo "lit_start  = 4e-6"    >> bright_times.txt
echo "signal_at  = 469e-9"  >> bright_times.txt
echo "reset_at   = 989e-9"  >> bright_times.txt
.endc

.end
