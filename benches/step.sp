col_slice step response from a 3T pixel
* ==================================================================
* step.sp  Column slice step response, SKY130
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
.param iph      = 2.5u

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

* Vcolumn carries the sink's drain current from the pixel into the line.
Xpixel  col_pixel light vpix vrst rst_pix sel_pix vss pixel3t photo={iph}
Vcolumn col_pixel col 0
Vsel    sel_pix 0 {vpix}

* A pixel on the kit's photodiode junction drives a column line of its
* own with the same timing and photocurrent, beside the bench pixel,
* so that the linear capacitor is shown to stand for the junction. Its
* sink has its own reference branch, fed from the pixel supply, so
* that it neither loads vbn nor counts in the supply current.
Xkit     col_kit light vpix vrst rst_pix sel_pix vss pixel3t_junction photo={iph}
Ckit     col_kit 0 500f
Ibiaskit vpix vbn_kit {ibias_ua*1u}
Xrefkit  vbn_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_0   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_1   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_2   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_3   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_4   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_5   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_6   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_7   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xkit_8   col_kit  vbn_kit  vss  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4

* junction alone, biased at the kit pixel's dark level after the run
Vjunction pdj 0 dc 1.5 ac 1
Xjunction vss pdj sky130_fd_pr__photodiode area=10 perim=12.6

* Reset is asserted low early in phi2, so the column rises in phi2.
Vreset rst_pix 0 PWL(
+ 0 0  10n 0  11n {vpix}
+ 480n {vpix}  481n 0  495n 0  496n {vpix}
+ 1480n {vpix}  1481n 0  1495n 0  1496n {vpix}
+ 2480n {vpix}  2481n 0  2495n 0  2496n {vpix}
+ 3480n {vpix}  3481n 0  3495n 0  3496n {vpix}
+ 4480n {vpix}  4481n 0  4495n 0  4496n {vpix}
+ 5480n {vpix}  5481n 0  5495n 0  5496n {vpix}
+ 6480n {vpix}  6481n 0  6495n 0  6496n {vpix}
+ 11980n {vpix}  11981n 0  11995n 0  11996n {vpix} )

* Light falls on the pixel in the gap before each full-scale period,
* so the column falls at the start of phi1 as it does when a new row is
* selected.
Vlight light 0 PWL(
+ 3990n 0  3991n 1  3998n 1  3999n 0
+ 11490n 0  11491n 1  11498n 1  11499n 0 )

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------

* The run starts inside phi1 with the pixel in reset, so the operating
* point is the auto-zero state. Three dark periods let the bias lines
* settle. A dark and a full-scale period are measured, and both repeat
* with phi2 held for 5 us.
Vphi1 phi1_in 0 PWL(
+ 0 {vdd}  469n {vdd}  470n 0
+ 1000n 0  1001n {vdd}  1469n {vdd}  1470n 0
+ 2000n 0  2001n {vdd}  2469n {vdd}  2470n 0
+ 3000n 0  3001n {vdd}  3469n {vdd}  3470n 0
+ 4000n 0  4001n {vdd}  4469n {vdd}  4470n 0
+ 5000n 0  5001n {vdd}  5469n {vdd}  5470n 0
+ 6000n 0  6001n {vdd}  6469n {vdd}  6470n 0
+ 11500n 0  11501n {vdd}  11969n {vdd}  11970n 0 )

Vphi1e phi1e_in 0 PWL(
+ 0 {vdd}  464n {vdd}  465n 0
+ 1000n 0  1001n {vdd}  1464n {vdd}  1465n 0
+ 2000n 0  2001n {vdd}  2464n {vdd}  2465n 0
+ 3000n 0  3001n {vdd}  3464n {vdd}  3465n 0
+ 4000n 0  4001n {vdd}  4464n {vdd}  4465n 0
+ 5000n 0  5001n {vdd}  5464n {vdd}  5465n 0
+ 6000n 0  6001n {vdd}  6464n {vdd}  6465n 0
+ 11500n 0  11501n {vdd}  11964n {vdd}  11965n 0 )

Vphi2 phi2_in 0 PWL(
+ 480n 0  481n {vdd}  989n {vdd}  990n 0
+ 1480n 0  1481n {vdd}  1989n {vdd}  1990n 0
+ 2480n 0  2481n {vdd}  2989n {vdd}  2990n 0
+ 3480n 0  3481n {vdd}  3989n {vdd}  3990n 0
+ 4480n 0  4481n {vdd}  4989n {vdd}  4990n 0
+ 5480n 0  5481n {vdd}  5989n {vdd}  5990n 0
+ 6480n 0  6481n {vdd}  11489n {vdd}  11490n 0
+ 11980n 0  11981n {vdd}  16989n {vdd}  16990n 0 )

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

* reltol is 1e-5 because the floating gates and x keep the Newton error
* of every switch edge as charge. At the default, one of 20 mismatch
* samples of an earlier slice at ff, 85 C, 1.32 V (seed 404) printed
* 5.87 % gain error at the end of phi2, and 1.90 % at 1e-6. On the
* present slice the same 20 samples lay within 0.29 points of their
* gain error at 1e-6 when run at 1e-4 and within 0.05 points at 1e-5
* (doc/ci-budget.md, Section 3).
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
* twelve digits, so that time points closer than the default six digits
* resolve still increase in the table
set numdgt=12

* Xrefn_3, the lowest unit of a reference string, sees the sink's gate
* and source voltages, so its saturation voltage stands for the sink's.
save all @m.xrefn_3.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* photocurrent trim
* The full-scale step is trimmed on the first five periods by a secant
* search from zero, because reset lag and the follower make the step
* depart from proportional. Two runs are usual. Each step is held
* within a factor of 4 and below 25 uA, so a starved column ends with a
* step out of range instead of a runaway photocurrent. The trim runs
* are a cheap form of the measured run, at reltol 1e-4 and a 10 ns
* step at most, because the column line that they read is driven and
* keeps no charge: at tt their step lay 0.1 mV from that of the
* measured run (doc/ci-budget.md, Section 3). The measured run reads the
* step it gets, and one more than 2 % from full scale voids every figure.
set photo = 2.5e-6
set photo_last = 0
set step_last = 0
repeat 6
  alterparam iph = $photo
  reset
  option reltol=1e-4
  tran 0.2n 5u 0 10n
  meas tran trim_dark_signal find v(col) at=3469n
  meas tran trim_dark_reset  find v(col) at=3989n
  meas tran trim_full_signal find v(col) at=4469n
  meas tran trim_full_reset  find v(col) at=4989n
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

* measured run, at the deck's own reltol, which reset restores
alterparam iph = $photo
reset
tran 0.2n 17u 0 5n
let vdsat_sink = @m.xrefn_3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata step_wave.txt v(out) v(col) i(vdd) i(vcolumn) i(vref) vdsat_sink v(xdut.x) v(xdut.gn) v(xdut.gp) v(xpixel.pd) v(col_kit) v(xkit.pd)
meas tran pd_dark_kit find v(xkit.pd) at=3469n
echo "period          = 1e-6"      > step_times.txt
echo "dark_start      = 3e-6"      >> step_times.txt
echo "full_start      = 4e-6"      >> step_times.txt
echo "long_dark_start = 6e-6"      >> step_times.txt
echo "long_full_start = 11.5e-6"   >> step_times.txt
echo "az_end_at       = 464e-9"    >> step_times.txt
echo "signal_at       = 469e-9"    >> step_times.txt
echo "phi2_start      = 480e-9"    >> step_times.txt
echo "reset_at        = 989e-9"    >> step_times.txt
echo "long_reset_at   = 5489e-9"   >> step_times.txt
echo "photo_a         = $photo"    >> step_times.txt

* junction capacitance at the dark level, from a 1 kHz small signal
alter vjunction dc = $&pd_dark_kit
ac lin 1 1k 1k
let junction = 1e15 * abs(imag(i(vjunction))) / (2 * pi * 1k)
echo "junction_ff     = $&junction" > step_pixel.txt
.endc

.end
