* ==================================================================
* pixel3t.spice  3T pixels on SKY130 core devices
* ==================================================================

* The photocurrent is photo amperes per volt on light, so the bench
* sets its timing with light and its size with photo.
* The reset device is a PMOS from vrst, which the bench holds 0.3 V
* below the pixel supply that turns its gate off, so the photodiode is
* reset hard to vrst at every corner and no reset lag carries over from
* a bright period. Reset is asserted low.

* ------------------------------------------------------------------
* Pixel of the slice and array benches
* ------------------------------------------------------------------

* The photodiode junction is a linear capacitor, because the kit's
* junction leaks enough to move the column during the 5 us phi2 that
* settle_ns reads. Cdiode is the junction's capacitance at the dark
* level (1.50 V reverse) at tt, 27 C, which benches/step.sp prints as
* junction_ff (make signoff).
.subckt pixel3t col light vpix vrst rst_pix sel_pix vss photo=1n

* reset, follower, select
Xreset  pd   rst_pix vrst vpix sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xfollow vpix pd      sf  vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.35
Xselect sf   sel_pix col vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15

* photodiode and storage
Cdiode  pd  vss 8.31f
Xstore  pd  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Gphoto  pd  vss light vss {photo}

.ends pixel3t

* ------------------------------------------------------------------
* Pixel on the kit's photodiode junction
* ------------------------------------------------------------------

* The junction's leakage moved this pixel's dark column 0.088 mV/us at
* ss_hot and 0.115 mV/us at ff, 85 C, with the MIM storage node on the
* photodiode (make crossings, doc/crossings.md).
.subckt pixel3t_junction col light vpix vrst rst_pix sel_pix vss photo=1n

* reset, follower, select
Xreset  pd   rst_pix vrst vpix sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Xfollow vpix pd      sf  vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.35
Xselect sf   sel_pix col vss sky130_fd_pr__nfet_01v8 w=2.00 l=0.15

* photodiode and storage
Xdiode  vss pd sky130_fd_pr__photodiode area=10 perim=12.6
Xstore  pd  vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Gphoto  pd  vss light vss {photo}

.ends pixel3t_junction
