col_slice start-up from every node at 0 V
* ==================================================================
* startup.sp  Column slice start-up from 0 V, SKY130
* ==================================================================

.include pixel3t.spice
.include bias.spice

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------

* ibias_ua and vref_v follow [bias] of configs/sky130.toml. powered is 1
* for the trim runs, which start from the operating point with every
* supply up, and 0 for the measured run, which ramps them from 0 V.
.param vdd      = 1.2
.param vpix     = 1.8
.param vrst     = {vpix - 0.3}
.param vref_v   = 0.60
.param ibias_ua = 0.10
.param iph      = 2.5u
.param ramp     = 1u
.param powered  = 1

* ------------------------------------------------------------------
* Supplies and loads
* ------------------------------------------------------------------

Vdd   vdd  0 PWL(0 {powered * vdd}     {ramp} {vdd})
Vss   vss  0 0
Vpix  vpix 0 PWL(0 {powered * vpix}    {ramp} {vpix})
Vrst  vrst 0 PWL(0 {powered * vrst}    {ramp} {vrst})
Vref  vref 0 PWL(0 {powered * vref_v}  {ramp} {vref_v})
Cout  out  0 500f
Ccol  col  0 500f

* ------------------------------------------------------------------
* Pixel
* ------------------------------------------------------------------

* Vcolumn carries the sink's drain current from the pixel into the line.
Xpixel  col_pixel light vpix vrst rst_pix sel_pix vss pixel3t photo={iph}
Vcolumn col_pixel col 0
Esel    sel_pix 0 vpix 0 1

* Reset is asserted low early in every phi2, so the column rises in
* phi2. The gate levels follow the pixel supply as it ramps.
Vreset_unit reset_unit 0 PULSE(1 0 480n 1n 1n 14n 1u)
Breset      rst_pix    0 V = v(vpix) * v(reset_unit)

* Light falls in the gap before every second period, so the periods
* alternate dark and full scale, starting dark.
Vlight light 0 PULSE(0 1 990n 1n 1n 7n 2u)

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------

* The phase sources are scaled by the vdd node, so that the buffer
* inputs stay inside the ramping supply. The edges are those of
* benches/step.sp.
Vphi1_unit  phi1_unit  0 PULSE(1 0 469n 1n 1n 530n 1u)
Vphi1e_unit phi1e_unit 0 PULSE(1 0 464n 1n 1n 535n 1u)
Vphi2_unit  phi2_unit  0 PULSE(0 1 480n 1n 1n 508n 1u)
Bphi1       phi1_in    0 V = v(vdd) * v(phi1_unit)
Bphi1e      phi1e_in   0 V = v(vdd) * v(phi1e_unit)
Bphi2       phi2_in    0 V = v(vdd) * v(phi2_unit)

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

* reltol is 1e-5 and the step 5 ns at most, as in the step and offset
* benches, because the floating gates and x keep the Newton error of
* every switch edge as charge. At the default the offset bench moved by
* 1.2 mV between two periods, which is 2.4 mV at out against the 3 mV
* band. At tt this form counted the same periods for every line, out,
* gain and current as reltol 1e-6 with 2 ns (doc/ci-budget.md, Section 3).
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
* twelve digits, so that time points closer than the default six digits
* resolve still increase in the table
set numdgt=12

* photocurrent trim
* The trim runs start powered from the operating point and read the
* CDS step of the dark period 2 to 3 us and the full-scale period after
* it. The secant search is that of benches/step.sp, held within a
* factor of 4 and below 25 uA, so a starved column ends with a step out
* of range instead of a runaway photocurrent, and its runs are the same
* cheap form, at reltol 1e-4 and a 10 ns step at most.
set photo = 2.5e-6
set photo_last = 0
set step_last = 0
repeat 5
  alterparam iph = $photo
  alterparam powered = 1
  reset
  option reltol=1e-4
  tran 0.2n 4u 0 10n
  meas tran trim_dark_signal find v(col) at=2469n
  meas tran trim_dark_reset  find v(col) at=2989n
  meas tran trim_full_signal find v(col) at=3469n
  meas tran trim_full_reset  find v(col) at=3989n
  let step = (trim_full_reset - trim_full_signal) - (trim_dark_reset - trim_dark_signal)
  if abs(step / 0.150 - 1) < 0.002
    break
  end
  let next = $photo + (0.150 - step) * ($photo - $photo_last) / (step - $step_last)
  let next = min(max(next, $photo / 4), min(4 * $photo, 25e-6))
  set photo_last = $photo
  set step_last = "$&step"
  set photo = "$&next"
end

* measured run
* uic starts every node and capacitor at 0 V, with no operating point.
* The run is 128 periods long because vcp, charged from its 25 nA branch,
* first stayed within 1 mV of its final level at about period 97 at
* ss_hot, and the last eight periods must be steady for the count.
alterparam iph = $photo
alterparam powered = 0
reset
tran 0.2n 128u 0 5n uic
wrdata startup_wave.txt v(out) v(col) i(vdd) i(vcolumn) i(vref) v(vbp) v(vbn) v(vcp) v(vcn)
echo "period    = 1e-6"    > startup_times.txt
echo "periods   = 128"     >> startup_times.txt
echo "signal_at = 469e-9"  >> startup_times.txt
echo "reset_at  = 989e-9"  >> startup_times.txt
echo "photo_a   = $photo"  >> startup_times.txt
.endc

.end
