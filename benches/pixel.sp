3T pixel on the kit junction beside the linear-capacitor pixel
* ==================================================================
* pixel.sp  Pixel levels, dark drift and junction capacitance
* ==================================================================

.include pixel3t.spice

* ------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------

.param vdd      = 1.2
.param vpix     = 1.8
.param vrst     = 1.0
.param ibias_ua = 0.10
.param iph      = 2.5u

* ------------------------------------------------------------------
* Supplies, column lines and sinks
* ------------------------------------------------------------------

Vdd   vdd  0 {vdd}
Vss   vss  0 0
Vpix  vpix 0 {vpix}
Vrst  vrst 0 {vrst}
Cline_lin col_lin 0 500f
Cline_kit col_kit 0 500f

* Each column sink is eight units of the reference device, as in the
* slice.
Ibias vdd vbn {ibias_ua*1u}
Xrefn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_0 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_1 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_2 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_3 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_4 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_5 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_6 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_lin_7 col_lin vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_0 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_1 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_2 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_3 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_4 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_5 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_6 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4
Xsink_kit_7 col_kit vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4

* ------------------------------------------------------------------
* Pixels
* ------------------------------------------------------------------

Xlin col_lin light vpix vrst rst_pix sel_pix vss pixel3t          photo={iph}
Xkit col_kit light vpix vrst rst_pix sel_pix vss pixel3t_junction photo={iph}
Vsel sel_pix 0 {vpix}

* The reset and light timing is that of benches/step.sp: dark periods
* at 3 us and 6 us, a full-scale period at 4 us, and the dark period
* at 6 us held without reset until 11.98 us.
Vreset rst_pix 0 PWL(
+ 0 {vpix}  10n {vpix}  11n 0
+ 480n 0  481n {vpix}  495n {vpix}  496n 0
+ 1480n 0  1481n {vpix}  1495n {vpix}  1496n 0
+ 2480n 0  2481n {vpix}  2495n {vpix}  2496n 0
+ 3480n 0  3481n {vpix}  3495n {vpix}  3496n 0
+ 4480n 0  4481n {vpix}  4495n {vpix}  4496n 0
+ 5480n 0  5481n {vpix}  5495n {vpix}  5496n 0
+ 6480n 0  6481n {vpix}  6495n {vpix}  6496n 0
+ 11980n 0  11981n {vpix}  11995n {vpix}  11996n 0 )
Vlight light 0 PWL(
+ 3990n 0  3991n 1  3998n 1  3999n 0 )

* junction alone, biased at the kit pixel's dark level after the run
Vjunction pdj 0 dc 1.0 ac 1
Xjunction vss pdj sky130_fd_pr__photodiode area=10 perim=12.6

* ------------------------------------------------------------------
* Run
* ------------------------------------------------------------------

.control

* photocurrent trim
* The linear pixel's CDS step is trimmed to 150 mV by the secant
* search of benches/step.sp, bounded the same way, and the kit pixel
* takes the same photocurrent.
set photo = 2.5e-6
set photo_last = 0
set step_last = 0
repeat 6
  alterparam iph = $photo
  reset
  tran 0.5n 5u 0 2n
  meas tran trim_dark_signal find v(col_lin) at=3469n
  meas tran trim_dark_reset  find v(col_lin) at=3989n
  meas tran trim_full_signal find v(col_lin) at=4469n
  meas tran trim_full_reset  find v(col_lin) at=4989n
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

* levels and dark drift
alterparam iph = $photo
reset
tran 0.5n 12u 0 2n
meas tran pd_dark_lin    find v(xlin.pd) at=3469n
meas tran col_dark_lin   find v(col_lin) at=3469n
meas tran dark_reset_lin find v(col_lin) at=3989n
meas tran col_full_lin   find v(col_lin) at=4469n
meas tran full_reset_lin find v(col_lin) at=4989n
meas tran drift_from_lin find v(col_lin) at=6980n
meas tran drift_to_lin   find v(col_lin) at=11489n
meas tran pd_dark_kit    find v(xkit.pd) at=3469n
meas tran col_dark_kit   find v(col_kit) at=3469n
meas tran dark_reset_kit find v(col_kit) at=3989n
meas tran col_full_kit   find v(col_kit) at=4469n
meas tran full_reset_kit find v(col_kit) at=4989n
meas tran drift_from_kit find v(col_kit) at=6980n
meas tran drift_to_kit   find v(col_kit) at=11489n
let dvcol_lin_mv = 1e3 * ((full_reset_lin - col_full_lin) - (dark_reset_lin - col_dark_lin))
let dvcol_kit_mv = 1e3 * ((full_reset_kit - col_full_kit) - (dark_reset_kit - col_dark_kit))
let drift_lin = abs(drift_to_lin - drift_from_lin) / 4.509 * 1e3
let drift_kit = abs(drift_to_kit - drift_from_kit) / 4.509 * 1e3

echo "photo_a                = $photo"
echo "pd_dark_lin_v          = $&pd_dark_lin"
echo "pd_dark_kit_v          = $&pd_dark_kit"
echo "col_dark_lin_v         = $&col_dark_lin"
echo "col_dark_kit_v         = $&col_dark_kit"
echo "col_full_lin_v         = $&col_full_lin"
echo "col_full_kit_v         = $&col_full_kit"
echo "dvcol_lin_mv           = $&dvcol_lin_mv"
echo "dvcol_kit_mv           = $&dvcol_kit_mv"
echo "dark_drift_lin_mv_per_us = $&drift_lin"
echo "dark_drift_kit_mv_per_us = $&drift_kit"
* junction capacitance at the dark level, from a 1 kHz small signal
alter vjunction dc = $&pd_dark_kit
ac lin 1 1k 1k
let junction = 1e15 * abs(imag(i(vjunction))) / (2 * pi * 1k)

echo "junction_ff            = $&junction"
.endc

.end
