col_slice offset after auto-zero from a dark 3T pixel
* ==================================================================
* offset.sp  Column slice offset with a zero column step, SKY130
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
.param iph      = 0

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

* The pixel stays dark, so the column returns to the same level at
* every reset. The column is read 4 ns after phi1e falls, as in the
* step bench, and the opening auto-zero switch kicks it through x and
* Cs, so the CDS step that the bench prints is small but not zero.
Xpixel  col_pixel light vpix vrst rst_pix sel_pix vss pixel3t photo={iph}
Vcolumn col_pixel col 0
Vsel    sel_pix 0 {vpix}
Vlight  light 0 0

* Reset is asserted low early in phi2, as in the step bench.
Vreset rst_pix 0 PWL(
+ 0 0  10n 0  11n {vpix}
+ 480n {vpix}  481n 0  495n 0  496n {vpix}
+ 1480n {vpix}  1481n 0  1495n 0  1496n {vpix}
+ 2480n {vpix}  2481n 0  2495n 0  2496n {vpix}
+ 3480n {vpix}  3481n 0  3495n 0  3496n {vpix}
+ 4480n {vpix}  4481n 0  4495n 0  4496n {vpix}
+ 5480n {vpix}  5481n 0  5495n 0  5496n {vpix} )

* ------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------

* The run starts inside phi1 with the pixel in reset, so the operating
* point is the auto-zero state. Six dark periods are run. The fifth and
* sixth are measured, and the bias lines have settled by then.
Vphi1 phi1_in 0 PWL(
+ 0 {vdd}  469n {vdd}  470n 0
+ 1000n 0  1001n {vdd}  1469n {vdd}  1470n 0
+ 2000n 0  2001n {vdd}  2469n {vdd}  2470n 0
+ 3000n 0  3001n {vdd}  3469n {vdd}  3470n 0
+ 4000n 0  4001n {vdd}  4469n {vdd}  4470n 0
+ 5000n 0  5001n {vdd}  5469n {vdd}  5470n 0 )

Vphi1e phi1e_in 0 PWL(
+ 0 {vdd}  464n {vdd}  465n 0
+ 1000n 0  1001n {vdd}  1464n {vdd}  1465n 0
+ 2000n 0  2001n {vdd}  2464n {vdd}  2465n 0
+ 3000n 0  3001n {vdd}  3464n {vdd}  3465n 0
+ 4000n 0  4001n {vdd}  4464n {vdd}  4465n 0
+ 5000n 0  5001n {vdd}  5464n {vdd}  5465n 0 )

Vphi2 phi2_in 0 PWL(
+ 480n 0  481n {vdd}  989n {vdd}  990n 0
+ 1480n 0  1481n {vdd}  1989n {vdd}  1990n 0
+ 2480n 0  2481n {vdd}  2989n {vdd}  2990n 0
+ 3480n 0  3481n {vdd}  3989n {vdd}  3990n 0
+ 4480n 0  4481n {vdd}  4989n {vdd}  4990n 0
+ 5480n 0  5481n {vdd}  5989n {vdd}  5990n 0 )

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

* reltol is 1e-5 because the floating gates and x keep the Newton error of
* every switch edge as charge. At the default of 1e-3 one of signoff's 40
* samples of an earlier slice jumped by 1.2 mV of offset between its last
* two periods, and at 1e-6 it moved by 2.6 uV. On the present slice the
* 40 samples at 1e-5 with a 5 ns step at most lay within 26 uV of their
* offsets at 1e-6 and 2 ns, each moving at most 20 uV over its last
* period, where at 1e-4 nine of them moved more than the bench's 50 uV
* (doc/ci-budget.md, Section 3).
.options reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
* twelve digits, so that time points closer than the default six digits
* resolve still increase in the table
set numdgt=12

tran 0.2n 6u 0 5n
wrdata offset_wave.txt v(out) v(col) v(vref)
echo "period         = 1e-6"    > offset_times.txt
echo "previous_start = 4e-6"    >> offset_times.txt
echo "last_start     = 5e-6"    >> offset_times.txt
echo "signal_at      = 469e-9"  >> offset_times.txt
echo "reset_at       = 989e-9"  >> offset_times.txt
.endc

.end
